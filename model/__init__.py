from .loop import calibrate, evaluate, lines, step_response
from .params import load

__all__ = ["calibrate", "evaluate", "lines", "load", "step_response"]
