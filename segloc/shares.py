"""Shares of the core's f0 mismatch by device group, from sensitivities and the kit's own sigmas.

Every local mismatch parameter of the kit (a MOS device's threshold, mobility, length and
width, an rppd resistor's value, a MIM capacitor's value) is moved in a nominal run, the
change of f0 is taken as linear in it, and the sigmas of one group add in quadrature.
Devices that move f0 alike by the circuit's symmetry (parallel fingers, the mirror images
of the two tank sides, the bars of one resistor) are moved together in one run.
"""

import re
from dataclasses import dataclass
from math import sqrt
from pathlib import Path

import numpy as np

from segloc import probes
from segloc.phase import rising_crossings
from segloc.sim import NUMBER, SimulationError, spice_number

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"
KIT_MODELS = MOS + (RESISTOR, CAPACITOR)

# A lump is moved by this many of its own sigmas, far enough above the integration noise
# of f0 (about 1 kHz) and well inside its linear range.
SIGMAS = 2.0


@dataclass(frozen=True)
class Device:
    cell: str    # instance path of the cell in the deck (xlane.xcore)
    name: str    # instance name inside the cell
    model: str
    nets: tuple
    w: float
    l: float
    m: float = 1.0

    @property
    def path(self):
        return f"{self.cell}.{self.name}"

    @property
    def area_um2(self):
        return self.m * self.w * self.l * 1e12

    def vector(self, parameter):
        """ngspice's name of one of the device's instance parameters."""
        if self.model in MOS:
            return f"@n.{self.path}.n{self.model}[{parameter}]"
        if self.model == RESISTOR:
            return f"@n.{self.path}.nr1[{parameter}]"
        return f"@c.{self.path}.c1[{parameter}]"


@dataclass(frozen=True)
class Parameter:
    name: str      # the instance parameter that the kit draws
    nominal: float
    sigma: float   # in the parameter's own unit


@dataclass
class KitMismatch:
    """Local mismatch of the kit: MOS sigmas by model (threshold in V um, mobility as a
    fraction times um, length and width in m), the MIM capacitor's as a fraction times um,
    and rppd's sheet resistance in % times um with its width and length in um^1.5."""

    threshold: dict
    mobility: dict
    length: dict
    width: dict
    mim: float
    sheet: float
    rppd_width: float
    rppd_length: float


def _section(text, start, end, what):
    begin = text.find(start)
    stop = text.find(end, begin + 1)
    if begin < 0 or stop < 0:
        raise SimulationError(f"no {what} in the kit's models")
    return text[begin:stop]


def _require(text, pieces, what):
    squeezed = re.sub(r"\s+", "", text)
    for piece in pieces:
        if re.sub(r"\s+", "", piece) not in squeezed:
            raise SimulationError(f"the kit's {what} mismatch is not of the form '{piece}' that this split assumes")


def models_folder(header):
    """The folder of the kit's ngspice models that a corner's header loads."""
    found = re.search(r"(?im)^\.lib\s+(\S*)cornerMOSlv\.lib\b", header)
    if not found:
        raise SimulationError("the corner's header loads no cornerMOSlv.lib")
    return Path(found[1] or ".")


def kit_mismatch(models):
    """The sigmas of the kit's mismatch models in the folder models; raises when a file is
    missing or a model draws its mismatch in another form than the one assumed here."""
    models = Path(models)
    try:
        constants = (models / "sg13g2_moslv_mismatch.lib").read_text()
        mos = (models / "sg13g2_moslv_mod_mismatch.lib").read_text()
        capacitors = (models / "capacitors_mod_mismatch.lib").read_text()
        resistors = (models / "resistors_mod_mismatch.lib").read_text()
    except OSError as error:
        raise SimulationError(f"kit mismatch models: {error}") from None

    values = {}
    for model in MOS:
        prefix = model.replace("sg13_", "sg13g2_")
        for key in ("delvto", "factuo", "dl", "dw"):
            found = re.search(rf"(?m)^\.param\s+{prefix}_{key}_mm\s*=\s*({NUMBER})\s*$", constants)
            if not found:
                raise SimulationError(f"the kit gives no {prefix}_{key}_mm")
            values[model, key] = float(found[1])
        _require(_section(mos, f".subckt {model} ", ".ends", model), [
            f"delvto='agauss(0, {prefix}_delvto_mm/sqrt(m*l*w*1e12)",
            f"factuo='agauss(1, {prefix}_factuo_mm/sqrt(m*l*w*1e12)",
            f"l='agauss(l, {prefix}_dl_mm",
            f"w='agauss(w, {prefix}_dw_mm"], model)

    mim = _section(capacitors, ".subckt cap_cmim ", ".ends", "cap_cmim")
    _require(mim, ["scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'"], "cap_cmim")
    found = re.search(rf"cap_carea_mm='agauss\(1,\s*({NUMBER}),", mim)
    if not found:
        raise SimulationError("the kit's cap_cmim draws no cap_carea_mm")

    rppd = _section(resistors, ".subckt rppd ", ".ends", "rppd")
    _require(rppd, ["nsmm_rsh='gauss(1, 1,", "nsmm_w='gauss(1, 1,", "nsmm_l='gauss(1, 1,"], "rppd")
    sheet = {}
    for key in ("rsh", "w", "l"):
        match = re.search(rf"smm_{key}\s*=\s*({NUMBER})", rppd)
        if not match:
            raise SimulationError(f"the kit's rppd gives no smm_{key}")
        sheet[key] = float(match[1])

    return KitMismatch(
        threshold={model: values[model, "delvto"] for model in MOS},
        mobility={model: values[model, "factuo"] for model in MOS},
        length={model: values[model, "dl"] for model in MOS},
        width={model: values[model, "dw"] for model in MOS},
        mim=float(found[1]), sheet=sheet["rsh"], rppd_width=sheet["w"], rppd_length=sheet["l"])


def parameters(device, kit):
    """The kit's mismatch parameters of one device, each with its nominal value and sigma."""
    if device.model in MOS:
        area = device.area_um2
        return [Parameter("delvto", 0.0, kit.threshold[device.model] / sqrt(area)),
                Parameter("factuo", 1.0, kit.mobility[device.model] / sqrt(area)),
                Parameter("l", device.l, kit.length[device.model]),
                Parameter("w", device.w, kit.width[device.model])]
    if device.model == RESISTOR:
        # r3_cmc draws the sheet resistance, the width and the length of the body, each
        # scaled with the geometry in um; the body's length carries their sum here.
        length, width = device.l * 1e6, device.w * 1e6
        relative = sqrt((kit.sheet / 100) ** 2 / (device.m * length * width)
                        + (kit.rppd_length / sqrt(device.m * width) / length) ** 2
                        + (kit.rppd_width / sqrt(device.m * length) / width) ** 2)
        return [Parameter("l", device.l, device.l * relative)]
    if device.model == CAPACITOR:
        return [Parameter("scale", 1.0, kit.mim / sqrt(device.area_um2))]
    raise SimulationError(f"{device.path}: {device.model} has no mismatch model here")


def subckt_ports(netlist, name):
    for line in netlist.split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return tuple(word.lower() for word in words[2:] if "=" not in word)
    raise SimulationError(f"no subcircuit {name} in the netlist")


def cell_devices(netlist, subckt, cell):
    """The kit devices of one subcircuit, instantiated at the path cell."""
    found = []
    for line in probes.subckt_lines(netlist, subckt):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        at = next((i for i, word in enumerate(words) if word.lower() in KIT_MODELS), None)
        if at is None:
            continue
        values = {}
        for word in words[at + 1:]:
            if "=" not in word:
                raise SimulationError(f"{subckt}: unreadable parameter {word!r} of {words[0]}")
            key, value = word.split("=", 1)
            values[key.lower()] = value
        try:
            w, l = spice_number(values["w"]), spice_number(values["l"])
            m = spice_number(values.get("m", "1"))
        except KeyError as error:
            raise SimulationError(f"{subckt}: {words[0]} has no {error.args[0]}") from None
        model = words[at].lower()
        if model == RESISTOR and spice_number(values.get("b", "0")) != 0:
            raise SimulationError(f"{subckt}: {words[0]} has bends, whose length this split does not model")
        found.append(Device(cell, words[0].lower(), model, tuple(net.lower() for net in words[1:at]), w, l, m))
    return found


def _chains(devices, ports):
    """{resistor: its chain's end nets}, where bars in series through nets that nothing else
    touches form one chain."""
    resistors = [device for device in devices if device.model == RESISTOR]
    ends, others = {}, {}
    for device in devices:
        terminals = device.nets[:2] if device.model == RESISTOR else device.nets
        for net in terminals:
            if device.model == RESISTOR:
                ends.setdefault(net, []).append(device)
            else:
                others[net] = others.get(net, 0) + 1
        if device.model == RESISTOR:
            for net in device.nets[2:]:
                others[net] = others.get(net, 0) + 1
    inner = {net for net, bars in ends.items() if len(bars) == 2 and not others.get(net) and net not in ports}

    root = {device: device for device in resistors}

    def find(device):
        while root[device] != device:
            device = root[device]
        return device

    for net in inner:
        first, second = ends[net]
        root[find(first)] = find(second)
    members = {}
    for device in resistors:
        members.setdefault(find(device), []).append(device)
    chains = {}
    for bars in members.values():
        outer = tuple(sorted({net for bar in bars for net in bar.nets[:2]} - inner))
        for bar in bars:
            chains[bar] = outer
    return chains


def lumps(devices, pairs, ports=()):
    """Devices that move f0 alike, in lists: parallel copies of one size, their mirror
    images under the net pairs (tank_p and tank_n, ...), and the bars of one resistor."""
    swap = {}
    for first, second in pairs:
        swap[first], swap[second] = second, first
    chains = _chains(devices, set(ports))

    def signature(device, rename):
        nets = tuple(rename(net) for net in device.nets)
        if device.model in MOS:
            drain, gate, source, bulk = nets
            return (gate, bulk) + tuple(sorted((drain, source)))
        if device.model == RESISTOR:
            return tuple(sorted(rename(net) for net in chains[device]))
        return tuple(sorted(nets))

    found = {}
    for device in devices:
        own = signature(device, lambda net: net)
        mirror = signature(device, lambda net: swap.get(net, net))
        key = (device.cell, device.model, f"{device.l:.4g}", f"{device.w:.2g}", device.m, min(own, mirror))
        found.setdefault(key, []).append(device)
    return list(found.values())


@dataclass
class Perturbation:
    """One run: every device of a lump with one parameter moved by SIGMAS of the lump's own
    sigma, so that the change of f0 is SIGMAS times that lump's sigma of f0."""

    group: str
    devices: tuple
    parameter: str
    nominal: tuple
    moved: tuple

    @property
    def label(self):
        return f"{self.devices[0].path}x{len(self.devices)}:{self.parameter}"

    def alter(self, values):
        return [f"alter {device.vector(self.parameter)} = {value:.10g}" for device, value in zip(self.devices, values)]


def perturbations(grouped, kit, sigmas=SIGMAS):
    """Runs for lumps given as (group, devices): one for every mismatch parameter of a lump."""
    runs = []
    for group, devices in grouped:
        table = [parameters(device, kit) for device in devices]
        for index in range(len(table[0])):
            column = [row[index] for row in table]
            spread = np.array([parameter.sigma for parameter in column])
            scale = sigmas * sqrt(float(np.sum(spread ** 2))) / float(np.sum(spread))
            runs.append(Perturbation(group, tuple(devices), column[0].name,
                                     tuple(parameter.nominal for parameter in column),
                                     tuple(parameter.nominal + scale * parameter.sigma for parameter in column)))
    return runs


def free_running_deck(core, bias, swing, runs, transient, data):
    """The core's free-running deck with a run for nominal and for each perturbation.

    core is the core with its loads and the DAC's output stage behind the selection's
    resistance (blocks.point_deck), which must hold no DAC selection. The DAC's bias input
    (ib_dac) is held at its operating point bias, so that only the output stage's own devices
    set tune, and the tank starts swing (V) either side of vdd."""
    names = [line.split()[0].lower() for line in core.split("\n") if line[:1] in ("x", "X")]
    if "xdac" in names or "xdacout" not in names:
        raise SimulationError("the shares deck must hold the DAC's output stage (xdacout) and not its selection (xdac)")
    lines = control(runs, transient, "v(tank_p) - v(tank_n)", data)
    return core + f"""
vdac_bias ib_dac 0 {bias:.6f}
.option method=trap
.ic v(tank_p)={{vdd+{swing:.4f}}} v(tank_n)={{vdd-{swing:.4f}}}

.control
save v(tank_p) v(tank_n)
set wr_singlescale
""" + "\n".join(lines) + "\n.endc\n"


def control(runs, transient, tank, data):
    """The .control lines of a nominal run and then one run for each perturbation, each
    writing the tank's waveform (an expression) to data with its index, 0 being nominal."""
    lines = []
    for index, run in enumerate([None] + list(runs)):
        if run:
            lines += run.alter(run.moved)
        lines += [transient, f"let tank = {tank}", f"wrdata {data}_{index}.txt tank"]
        if run:
            lines += run.alter(run.nominal)
    return lines


def frequency(time, tank, window):
    """Free-running f0 over the window from the rising zero crossings of the tank."""
    inside = (time >= window[0]) & (time <= window[1])
    crossings = rising_crossings(time[inside], tank[inside])
    if crossings.size < 10:
        raise SimulationError(f"the tank does not oscillate in the window ({crossings.size} rising crossings)")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def group_sigmas(runs, f0, nominal, sigmas=SIGMAS):
    """{group: sigma of f0 in Hz}, from each run's f0 and the nominal f0."""
    if len(f0) != len(runs):
        raise SimulationError(f"{len(f0)} frequencies for {len(runs)} runs")
    variance = {}
    for run, value in zip(runs, f0):
        if not np.isfinite(value):
            raise SimulationError(f"{run.label}: no f0")
        variance[run.group] = variance.get(run.group, 0.0) + ((value - nominal) / sigmas) ** 2
    return {group: sqrt(total) for group, total in variance.items()}


def lump_sigmas(runs, f0, nominal, sigmas=SIGMAS):
    """[(label, group, sigma of f0 in Hz)] of every run, largest first."""
    found = [(run.label, run.group, abs(value - nominal) / sigmas) for run, value in zip(runs, f0)]
    return sorted(found, key=lambda item: -item[2])
