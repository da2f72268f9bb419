"""Cell characterisation on ngspice."""
