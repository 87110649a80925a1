from .loop import calibrate, evaluate, lines, point_lines, step_response
from .params import load

__all__ = ["calibrate", "evaluate", "lines", "load", "point_lines", "step_response"]
