"""IBACS measurement code.

Post-processing for the ngspice benches of the IBACS track-and-hold:
waveform reading (``wave``), edge timing (``edges``, ``skew``), coherent
spectra and sine fits (``spectrum``), the record of the whole
track-and-hold (``record``), tracking bandwidth (``bw``), branch gains
(``gain``) and the device-voltage stress scan (``stress``).

Every command-line entry point prints its figures as ``name = number``
lines on stdout, diagnostics on stderr, and on bad input prints one
``error: ...`` line, no figure, and exits non-zero.
"""


class MeasureError(ValueError):
    """A measurement that cannot be made from the given input."""
