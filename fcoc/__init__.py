"""Window regulators of the FCOC kind on SKY130."""

__version__ = "0.1.0"
