Prescaler sweep end
===================

Once every device carried junction areas, the prescaler deck ended its fmax sweep at tt and ss with
"Error: measure last when(WHEN) : out of interval", and the deck runner reported the deck as failed. At
the first failing frequency (20 GHz at tt and 14 GHz at ss, ``make deck DECK=prescaler CORNER=X``,
schematic, revision 339fb4d) the divider dropped clk edges, so out had fewer than the 23 rising edges that
the ratio measure asks for. A when measure that finds no such edge is an ngspice error, although a failing
point is the expected end of the sweep.

The deck now counts the rising edges of out from the waveform (samples above VDD/2 that follow a sample
below it) and measures an edge only when it exists. The ratio then stays at −1, which fails the point as
before. The mc window search guards its edge measures the same way. Other errors still reach the log, so
the runner still fails on them. The fix lives in ``decks/prescaler.sp`` (TSPC 2/3 prescaler, Testbench).
