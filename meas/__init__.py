"""hornbeam-mixer measurement code: the post-processing of the benches' waveforms and sweeps.

Each module reads what an ngspice deck wrote with `wrdata`, computes one figure, and prints it as
`name = number` for the sign-off. Any missing or garbled input raises MeasurementError, which the
command-line entry points turn into a non-zero exit: a measurement that can't be made is never a zero.
"""


class MeasurementError(Exception):
    """The input can't give the figure: missing file, garbled line, too few points, no crossing."""
