"""Liberty tree, writer and tables."""

from ampel.liberty.tree import Attribute, Complex, Group, number, quoted
from ampel.liberty.writer import write_library

__all__ = ["Attribute", "Complex", "Group", "number", "quoted", "write_library"]
