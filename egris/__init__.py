"""Characterisation of the sky130_fd_sc_hd low-power cells with ngspice."""
