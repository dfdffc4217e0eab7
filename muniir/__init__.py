"""muniir: measurement and model code for the passive switched-capacitor IIR filter."""
