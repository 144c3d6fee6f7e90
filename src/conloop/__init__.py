"""conloop: sizes weak-inversion MOS translinear loops for accuracy on real 130 nm kits.

Theory: *Static and Dynamic Translinear Circuits* (the thesis), cited by section.
"""

__version__ = "0.1.0"


class ConloopError(Exception):
    """Any input or run that conloop refuses: the message says what and where."""
