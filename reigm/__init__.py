"""gm/ID sizing for micropower switched-capacitor blocks on SKY130."""

__version__ = "0.1.0.dev0"
