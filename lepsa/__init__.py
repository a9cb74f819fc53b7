"""LEPSA receiver slice: measurements, control codes and the link model."""
