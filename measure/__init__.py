"""Measurements of the HYDEP benches, read from what ngspice wrote in a run folder."""
