"""PURA telecoil front end: measurement code for the benches."""
