"""chardrift: NBTI mission profiles to aged timing views for sky130 cells."""

__version__ = "0.1.0"
