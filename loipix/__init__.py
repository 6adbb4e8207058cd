"""loipix pixel front end: sizing, measurement, trim and model code."""
