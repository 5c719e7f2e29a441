from .pdk import Kit, KitError, load_kit

__all__ = ["Kit", "KitError", "load_kit"]
