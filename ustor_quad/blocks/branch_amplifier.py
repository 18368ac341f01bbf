from __future__ import annotations

import math
from dataclasses import dataclass

from .. import kit
from ..generator import require
from ..netlist import Circuit, Device, Line
from ..primitives import MimBank, Microstrip, PolyResistor
from .quad_hybrid import mim_side

PORTS = ("branch_in", "branch_out", "bias", "vcc", "vss")
NX_RANGE = (1, 10)
MIN_INSTANCES = 4  # the kit's mismatch acts per instance, so fewer would not average


@dataclass(frozen=True)
class FeedEnd:
    """End of a shorted stub: a bare MIM bank to vss as the RF short and an RC damper beside it."""
    bank: MimBank
    damper: "ResistorBank"
    damper_cap: MimBank

    def devices(self, prefix: str, node: str, ground: str) -> list[Device]:
        middle = f"{prefix}_rc"
        return (self.bank.devices(f"{prefix}_short", node, ground)
                + self.damper.devices(f"{prefix}_damp", node, middle, ground)
                + self.damper_cap.devices(f"{prefix}_dampc", middle, ground))


@dataclass(frozen=True)
class ResistorBank:
    """Equal rppd in parallel, for values below what one rppd of the smallest length gives."""
    resistor: PolyResistor
    parallel: int = 1

    def resistance(self) -> float:
        return self.resistor.resistance() / self.parallel

    def devices(self, prefix: str, a: str, b: str, bulk: str) -> list[Device]:
        if self.parallel == 1:
            return self.resistor.devices(prefix, a, b, bulk)
        return [device for k in range(self.parallel) for device in self.resistor.devices(f"{prefix}{k}", a, b, bulk)]


def resistor_bank(ohms: float, name: str) -> ResistorBank:
    """rppd 2 um wide in series segments of at most 20 um, or 10 um wide units in parallel below
    about 40 ohm."""
    require(ohms > 0, f"{ohms} ohm")
    width = 2.0
    contacts = 2.0 * kit.RPPD_CONTACT_OHM_M / (width * 1e-6)
    per_um = kit.RPPD_SHEET_OHM / (width + kit.RPPD_WIDTH_OFFSET_UM)
    segments = 1
    while (ohms / segments - contacts) / per_um > 20.0:
        segments += 1
    length = kit.snap((ohms / segments - contacts) / per_um)
    if length >= 1.0:
        return ResistorBank(PolyResistor(width, length, segments, name=name))

    # LOW VALUES
    width = 10.0
    unit = kit.rppd_resistance(width, kit.RPPD_MIN_LENGTH)
    parallel = math.ceil(unit / ohms - 1e-9)
    contacts = 2.0 * kit.RPPD_CONTACT_OHM_M / (width * 1e-6)
    length = kit.snap((ohms * parallel - contacts) * (width + kit.RPPD_WIDTH_OFFSET_UM) / kit.RPPD_SHEET_OHM)
    require(length >= kit.RPPD_MIN_LENGTH, f"{ohms} ohm cannot be drawn in rppd")
    return ResistorBank(PolyResistor(width, length, 1, name=name), parallel)


def _line(name: str, width_um: float, length_um: float, start: str, end: str) -> Line:
    return Microstrip(width_um, ((0.0, 0.0), (length_um, 0.0)), name=name).line(name, start, end)


@dataclass(frozen=True)
class Stage:
    """One common-emitter stage and the match ahead of it.

    A cap_cmim in series feeds the base node, where a shorted stub carries the base bias. A series
    Microstrip, and an rppd where base_ohm is not zero, run on to the base. The collector runs
    through a series Microstrip to a node with the collector feed's shorted stub.
    """
    instances: int = 8
    input_cap_ff: float = 120.0
    base_stub_um: float = 150.0
    base_line_um: float = 60.0
    base_ohm: float = 0.0  # series rppd at the base
    emitter_um: float = 0.0  # Microstrip from the emitters to vss
    collector_line_um: float = 40.0
    collector_stub_um: float = 150.0
    ballast_ohm: float = 200.0


# the branch study's chosen point, three_matched (doc/branch.rst)
CHOSEN_STAGES = (
    Stage(input_cap_ff=117.9, base_stub_um=177.5, base_line_um=0.0, base_ohm=6.7, collector_line_um=101.7,
          collector_stub_um=108.9),
    Stage(input_cap_ff=335.4, base_stub_um=191.3, base_line_um=19.3, base_ohm=0.0, collector_line_um=53.9,
          collector_stub_um=214.3),
    Stage(input_cap_ff=394.3, base_stub_um=257.1, base_line_um=40.0, base_ohm=12.4, collector_line_um=1.5,
          collector_stub_um=176.9),
)


@dataclass(frozen=True)
class BranchAmplifier:
    """Common-emitter stages on npn13G2 in cascade, each transistor made of parallel instances.

    The stubs carry the bias: each base stub ends on a ballast rppd from the bias input, each
    collector stub on a low rppd from vcc. The stubs' feed ends are bare MIM banks in band with an
    RC damper beside them.
    """
    stages: tuple[Stage, ...] = CHOSEN_STAGES
    output_cap_ff: float = 282.3
    nx: int = 1
    line_width_um: float = 10.0
    stub_width_um: float = 6.0
    collector_feed_ohm: float = 4.0
    short_unit_um: float = 12.0
    short_units: int = 4
    damper_ohm: float = 20.0
    damper_cap_unit_um: float = 30.0
    damper_cap_units: int = 2
    bias_decoupling_units: int = 4
    name: str = "branch_amplifier"

    def __post_init__(self) -> None:
        require(len(self.stages) >= 1, "a branch needs a stage")
        require(NX_RANGE[0] <= self.nx <= NX_RANGE[1], f"Nx {self.nx} is outside the model's range")
        smallest = kit.cmim_capacitance(kit.MIM_MIN_SIDE, kit.MIM_MIN_SIDE) * 1e15
        capacitances = [("output_cap_ff", self.output_cap_ff)]
        for number, stage in enumerate(self.stages, 1):
            where = f"stage {number}"
            require(stage.instances >= MIN_INSTANCES, f"{where}: a transistor needs at least {MIN_INSTANCES} instances")
            require(stage.base_stub_um > 0 and stage.collector_stub_um > 0,
                    f"{where}: a stub is the only DC path, so it must be drawn")
            for field in ("base_line_um", "collector_line_um", "emitter_um", "base_ohm"):
                require(getattr(stage, field) >= 0, f"{where}: {field} is negative")
            require(stage.ballast_ohm > 0, f"{where}: the ballast must be positive")
            capacitances.append((f"{where} input_cap_ff", stage.input_cap_ff))
        for label, value in capacitances:
            require(value >= smallest, f"{label} is below the smallest MIM")
            require(mim_side(value) ** 2 <= kit.MIM_MAX_AREA, f"{label} is above one MIM")
        require(self.collector_feed_ohm > 0 and self.damper_ohm > 0, "feed and damper resistors must be positive")
        self.feed_end()
        self.resistor(self.collector_feed_ohm, "check")
        for stage in self.stages:
            self.resistor(stage.ballast_ohm, "check")
            if stage.base_ohm > 0:
                self.resistor(stage.base_ohm, "check")

    @property
    def cell_name(self) -> str:
        return self.name

    # PARTS
    def feed_end(self) -> FeedEnd:
        bank = MimBank(1, self.short_units, self.short_unit_um, self.short_unit_um, name=f"{self.name}_short")
        damper = self.resistor(self.damper_ohm, "damp")
        cap = MimBank(1, self.damper_cap_units, self.damper_cap_unit_um, self.damper_cap_unit_um,
                      name=f"{self.name}_dampc")
        return FeedEnd(bank, damper, cap)

    def resistor(self, ohms: float, name: str) -> ResistorBank:
        return resistor_bank(ohms, f"{self.name}_{name}")

    def bias_decoupling(self) -> MimBank:
        return MimBank(1, self.bias_decoupling_units, self.short_unit_um, self.short_unit_um,
                       name=f"{self.name}_bias")

    @staticmethod
    def _cap(name: str, capacitance_ff: float, plus: str, minus: str) -> Device:
        side = mim_side(capacitance_ff)
        return Device(name, "cap_cmim", (plus, minus), (("w", side * 1e-6), ("l", side * 1e-6)))

    # NETLIST
    def circuit(self) -> Circuit:
        aliases = {}
        for number in range(1, len(self.stages) + 1):
            aliases[f"mb{number}"] = f"q{number}_base_feed"
            aliases[f"mc{number}"] = f"q{number}_collector_feed"
        circuit = Circuit(self.name, PORTS, aliases=aliases)
        feed_end = self.feed_end()
        renamed: dict[str, str] = {}

        def node(name: str) -> str:
            return renamed.get(name, name)

        def line(name: str, width: float, length: float, start: str, finish: str) -> None:
            if length > 0:
                circuit.add(_line(name, width, length, start, finish))
            elif finish == "vss":
                renamed[start] = finish
            else:
                renamed[finish] = start

        previous = "branch_in"
        for number, stage in enumerate(self.stages, 1):
            q = f"q{number}"
            base, collector, emitter = f"b{number}", f"c{number}", f"e{number}"
            feed, drive = f"mb{number}", f"xb{number}"

            # BASE
            circuit.add(self._cap(f"c{q}_in", stage.input_cap_ff, previous, feed))
            line(f"{q}_base_stub", self.stub_width_um, stage.base_stub_um, feed, f"fb{number}")
            line(f"{q}_base_line", self.line_width_um, stage.base_line_um, feed, drive)
            if stage.base_ohm > 0:
                for device in self.resistor(stage.base_ohm, f"{q}_base").devices(f"r{q}_base", node(drive), base,
                                                                                   "vss"):
                    circuit.add(device)
            else:
                renamed[base] = node(drive)
            line(f"{q}_emitter_line", self.line_width_um, stage.emitter_um, emitter, "vss")

            # COLLECTOR
            line(f"{q}_collector_line", self.line_width_um, stage.collector_line_um, collector, f"mc{number}")
            line(f"{q}_collector_stub", self.stub_width_um, stage.collector_stub_um, node(f"mc{number}"),
                 f"fc{number}")
            for k in range(stage.instances):
                circuit.add(Device(f"{q}_{k}", "npn13G2", (node(collector), node(base), node(emitter), "vss"),
                                   (("Nx", float(self.nx)),)))

            # FEEDS
            for end in (f"fb{number}", f"fc{number}"):
                for device in feed_end.devices(f"end_{end}", end, "vss"):
                    circuit.add(device)
            for device in self.resistor(stage.ballast_ohm, f"ballast{number}").devices(
                    f"ballast{number}", f"fb{number}", "bias", "vss"):
                circuit.add(device)
            for device in self.resistor(self.collector_feed_ohm, f"load{number}").devices(
                    f"load{number}", f"fc{number}", "vcc", "vss"):
                circuit.add(device)
            previous = node(f"mc{number}")

        circuit.add(self._cap("cout", self.output_cap_ff, previous, "branch_out"))
        for device in self.bias_decoupling().devices("cbias", "bias", "vss"):
            circuit.add(device)
        return circuit

    def transistor_nodes(self) -> list[tuple[str, str]]:
        """Base and collector node of each stage's transistor in the model view."""
        devices = {device.name: device for device in self.circuit().devices}
        return [(devices[f"q{number}_0"].nodes[1], devices[f"q{number}_0"].nodes[0])
                for number in range(1, len(self.stages) + 1)]

    def model_spice(self) -> str:
        return self.circuit().model_spice()

    def lvs_spice(self) -> str:
        return self.circuit().lvs_spice()
