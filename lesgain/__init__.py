"""Measurement code of the lesgain channel: turns ngspice runs into figures."""
