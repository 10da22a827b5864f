"""Oscillator control port."""

from dataclasses import dataclass


@dataclass(frozen=True)
class PortFit:
    """The control port seen from vtune and the transfer to the varactors.

    Y(s) = s*cp + s*cs / (1 + s*rs*cs), H(s) = gain / (1 + s*tau).
    """

    cp: float
    cs: float
    rs: float
    gain: float
    tau: float

    def admittance(self, s):
        return s * self.cp + s * self.cs / (1 + s * self.rs * self.cs)

    def transfer(self, s):
        return self.gain / (1 + s * self.tau)
