"""The logic in ngspice through d_cosim (see build.py)."""
