"""Measurements and the production trim procedure of diecoa."""
