"""The devices that a held input state stresses, from a DC operating point of each fresh netlist."""

from pathlib import Path

from ..build import cache_folder, netlists_folder, runs_folder
from ..char import decks
from ..char.run import operating_point
from ..char.views import View
from ..errors import UcalError
from ..files import hold
from ..spice import netlist as netlists
from ..spice.pool import Job, Pool
from .stress import Stress, Stressed, held_text


def node(setup, name):
    """A transistor terminal as the deck names it: a port by its own top-level net, anything else inside xdut."""
    ports = {port.lower() for port in setup.ports}
    return name.lower() if name.lower() in ports else f"xdut.{name.lower()}"


def stress_job(setup, devices, held):
    """One operating point at the held state, printing the gate, drain and source voltage of every transistor."""
    nodes = sorted({node(setup, name) for device in devices for name in (device.gate, device.drain, device.source)})
    prints = [line for at, name in enumerate(nodes) for line in (f"let node{at} = v({name})", f"print node{at}")]
    fields = setup.common | {"netlist": decks.operating_point_netlist(setup), "options": decks.OPERATING_POINT,
                             "state": held_text(setup.inputs, held), "held": setup.held(held), "prints": "\n".join(prints)}
    return Job(f"{setup.stem}.stress", decks.template("stress").format(**fields), [f"node{at}" for at in range(len(nodes))]), nodes


def stressed(setup, devices, nodes, values):
    """The devices whose gate drive at the operating point exceeds half the supply. The source of a PMOS is the higher
    of its two channel terminals and that of an NMOS the lower, whichever the netlist lists first."""
    volts = {name: values[f"node{at}"] for at, name in enumerate(nodes)}
    found = []
    for device in devices:
        gate = volts[node(setup, device.gate)]
        channel = [volts[node(setup, device.drain)], volts[node(setup, device.source)]]
        drive = max(channel) - gate if device.polarity == "p" else gate - min(channel)
        if drive > setup.vdd / 2:
            found.append(device.name)
    return found


def derive(release, corner_name, build, name, shift, cells=None, workers=2, progress=None, path=None):
    """A Stress of the release's cells held with every input low, the held state of the first release."""
    if corner_name not in release.corners:
        raise UcalError(f"no corner {corner_name} in the release (it has {', '.join(release.corners)})")
    corner = release.corners[corner_name]
    build = Path(build)
    entries = [release.cell(cell) for cell in cells] if cells else release.cells

    with hold(build):
        jobs, plans = [], []
        for entry in entries:
            cell = operating_point(release.kit, entry, corner, "fresh", netlists_folder(build, View("fresh", corner.name)))
            devices = netlists.devices(netlists.read_kit(release.kit.netlist_of(entry.name)), entry.name)
            held = {pin: 0 for pin in cell.setup.inputs}
            job, nodes = stress_job(cell.setup, devices, held)
            jobs.append(job)
            plans.append((cell.setup, devices, nodes, held))
        results = Pool(runs_folder(build), cache_folder(build), workers=workers, osdi=release.kit.osdi_files()).run(jobs, progress)

    found = {}
    for (setup, devices, nodes, held), result in zip(plans, results):
        if result.error:
            raise UcalError(f"{setup.cell}: the operating point at {held_text(setup.inputs, held)} failed: {result.error}")
        found[setup.cell] = Stressed(held, tuple(stressed(setup, devices, nodes, result.values)))
    return Stress(name, shift, found, path)
