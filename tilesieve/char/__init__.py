"""Characterisation of the ti cells with ngspice, and the Liberty and Verilog views made from it."""
