"""gm/ID sizing for micropower switched-capacitor blocks on SKY130."""

__version__ = "0.0.1"
