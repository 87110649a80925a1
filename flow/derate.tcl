# The canonical SDC that the flow writes after synthesis drops derates, so every timed step
# sources this after loading the design.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
