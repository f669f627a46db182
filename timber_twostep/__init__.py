"""Measurement, model support and table generators of the timber-twostep ADC."""
