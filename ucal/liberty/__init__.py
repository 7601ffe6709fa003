"""Liberty timing views of ASAP7 cells from ngspice runs."""

from ucal.liberty.edit import edit, edit_file
from ucal.liberty.merge import MergeError, merge, merge_files
from ucal.liberty.model import Attribute, Group, Value
from ucal.liberty.parser import LibertySyntaxError, parse, parse_file
from ucal.liberty.scale import scale, scale_file
from ucal.liberty.subset import subset, subset_file
from ucal.liberty.table import Table, template_group, templates
from ucal.liberty.writer import fmt_file, write, write_file

__all__ = [
    "Attribute",
    "Group",
    "LibertySyntaxError",
    "MergeError",
    "Table",
    "Value",
    "edit",
    "edit_file",
    "fmt_file",
    "merge",
    "merge_files",
    "parse",
    "parse_file",
    "scale",
    "scale_file",
    "subset",
    "subset_file",
    "template_group",
    "templates",
    "write",
    "write_file",
]
