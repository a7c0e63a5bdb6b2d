"""intoc: which node of a stage owns its bandwidth."""

__version__ = "0.1.0"
