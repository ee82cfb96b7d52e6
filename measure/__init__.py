"""Measurement helpers for the Jabex benches (ngspice tables, power, S-parameters, settling)."""
