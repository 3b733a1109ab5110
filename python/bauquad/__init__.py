"""Bench and measurement code of the Bauquad clock IP."""
