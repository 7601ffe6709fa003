"""Views of the release and the names of what each makes: labels, libraries and signoff corners (the paths are in ucal.build)."""

import dataclasses

from ..errors import UcalError

STRESSED = ("aged", "state")
SIMULATED = ("fresh", *STRESSED)
# The scaled view is made from the fresh one by a fitted ratio, and judged on the aged view's netlists.
VIEWS = (*SIMULATED, "scaled")
# signoff configuration by view
SIGNOFF = {"fresh": "fresh", "aged": "aged", "state": "aged", "scaled": "aged"}


@dataclasses.dataclass(frozen=True)
class View:
    """One view at one of the release's corners. A stressed view carries its stress's name in every name it makes, so
    that two stresses never write over each other (tt_aged_eol, build/netlists/tt_aged_eol, ucal_aged_tt_eol_CELL)."""

    name: str
    corner: str
    stress: object = None  # ucal.ageing.stress.Stress, for every view but fresh

    def __post_init__(self):
        if self.name not in VIEWS:
            raise UcalError(f"no view {self.name}; the views are {', '.join(VIEWS)}")
        if self.name != "fresh" and self.stress is None:
            raise UcalError(f"the {self.name} view needs a stress file (--stress)")
        if self.name == "fresh" and self.stress is not None:
            raise UcalError("the fresh view takes no stress file")

    @property
    def label(self):
        """The corner in file names: tt, or tt_eol under stress eol."""
        return f"{self.corner}_{self.stress.name}" if self.stress else self.corner

    @property
    def signoff_corner(self):
        return f"{self.corner}_{self.name}_{self.stress.name}" if self.stress else self.corner

    def present_key(self, cell):
        """The key of the row that signoff's configuration of this view takes for a cell left out of it."""
        return f"{SIGNOFF[self.name]}:liberty:{cell}/{self.signoff_corner}/present"

    @property
    def tag(self):
        """The view in deck and run names."""
        return f"{self.name}_{self.stress.name}" if self.stress else self.name

    @property
    def merged_name(self):
        return f"ucal_{self.name}_{self.label}"

    def library_name(self, cell):
        return f"{self.merged_name}_{cell}"

    def shifts(self, cell, devices):
        """{device: volts} of the cell's transistors in this view; the scaled view's netlists are the aged ones."""
        if not self.stress:
            return {}
        return self.stress.shifts("aged" if self.name == "scaled" else self.name, cell, devices)
