"""Hand model: SMC/SMFFC small-signal analysis, stability conditions, PSRR, MiM area."""
