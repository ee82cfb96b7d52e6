"""Combiner network as a linear multi-port, from its own small-signal run.

Each drain is a port, driven against VSS, and the 50 ohm load stays in place. For the
phasors V of the drain voltages at one frequency:

    I    = Y V                      current into the network at each drain
    Vout = H V                      voltage on the load
    Pin  = 1/2 Re(V^H Y V)          power that the drains deliver
    Pout = |Vout|^2 / (2 R_load)
    eta  = Pout / Pin

Column k of Y and element k of H are the currents and the load voltage with 1 V on drain k
and the other drains held at 0 V, so the network is found from one ac run per drain.
"""

import numpy as np


class Network:
    """Y and H of the network at one frequency, for a load of r_load ohm."""

    def __init__(self, freq, y, h, r_load):
        y = np.asarray(y, dtype=complex)
        h = np.asarray(h, dtype=complex)
        if y.ndim != 2 or y.shape[0] != y.shape[1] or y.shape[0] < 1:
            raise ValueError(f"Y must be a square matrix, got shape {y.shape}")
        if h.shape != (y.shape[0],):
            raise ValueError(f"H must have one element per port ({y.shape[0]}), got shape {h.shape}")
        if not (np.all(np.isfinite(y)) and np.all(np.isfinite(h))):
            raise ValueError("Y or H holds a non-finite value")
        if not freq > 0 or not r_load > 0:
            raise ValueError(f"frequency and load must be positive, got {freq} Hz and {r_load} ohm")
        self.freq = float(freq)
        self.y = y
        self.h = h
        self.r_load = float(r_load)

    @classmethod
    def from_columns(cls, freq, columns, r_load):
        """Build from one response per driven port: (currents into every port, load voltage)."""
        if not columns:
            raise ValueError("no port responses")
        y = np.column_stack([np.asarray(currents, dtype=complex) for currents, _ in columns])
        h = np.array([v_out for _, v_out in columns], dtype=complex)
        return cls(freq, y, h, r_load)

    @property
    def ports(self):
        return self.y.shape[0]

    def _drive(self, v):
        v = np.asarray(v, dtype=complex)
        if v.shape[-1] != self.ports:
            raise ValueError(f"{v.shape[-1]} drain voltages for a {self.ports}-port network")
        return v

    def output_voltage(self, v):
        """Load voltage phasor for drain phasors v (one row per drive point)."""
        return self._drive(v) @ self.h

    def output_power_w(self, v):
        return np.abs(self.output_voltage(v)) ** 2 / (2.0 * self.r_load)

    def input_power_w(self, v):
        """Real power into the network from all drains, 1/2 Re(V^H Y V)."""
        v = self._drive(v)
        currents = v @ self.y.T
        return 0.5 * np.real(np.sum(v * np.conj(currents), axis=-1))

    def efficiency(self, v):
        """Share of the drains' power that reaches the load."""
        p_in = self.input_power_w(v)
        if np.any(p_in <= 0):
            raise ValueError("the drains deliver no power into the network")
        return self.output_power_w(v) / p_in
