"""blongm: product code of the 0.6 V programmable-gain amplifier.

The measurements that the project writes (trim choice, THD, loop gain and phase
margin, settling time, bandwidth) and the drivers of the command benches that
run the whole amplifier in one ngspice process.
"""


class MeasurementError(ValueError):
    """A measurement could not be made: missing, garbled or undecided input."""
