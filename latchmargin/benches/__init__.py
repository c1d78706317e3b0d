"""Benches: one module per bench, each beside its SPICE template (<name>.spice.j2)."""
