"""Tri-state cells as the kit's Verilog primitive and subcircuit describe them."""

from dataclasses import dataclass

from ubet.kit import KitError

PRIMITIVES = {
    "bufif0": (False, True),
    "bufif1": (False, False),
    "notif0": (True, True),
    "notif1": (True, False),
}
SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class TristateCell:
    name: str
    ports: tuple
    output: str
    data: str
    enable: str
    inverting: bool
    enable_active_low: bool
    drive: int

    @property
    def function(self):
        return f"!{self.data}" if self.inverting else self.data

    @property
    def three_state(self):
        """Liberty's three_state: the condition under which the output floats."""
        return self.enable if self.enable_active_low else f"!{self.enable}"

    @property
    def enable_on(self):
        """Enable pin level that turns the driver on."""
        return 0 if self.enable_active_low else 1

    @property
    def enable_off(self):
        return 1 - self.enable_on

    def data_for(self, output_level):
        """Data pin level that drives the output to output_level."""
        return 1 - output_level if self.inverting else output_level

    @property
    def combinational_sense(self):
        return "negative_unate" if self.inverting else "positive_unate"

    @property
    def enable_sense(self):
        """three_state_enable: the driver turns on on the enable pin's falling edge when active low."""
        return "negative_unate" if self.enable_active_low else "positive_unate"


def tristate_cell(kit, name):
    """The kit's description of one tri-state cell: one bufif/notif primitive, ports from the subcircuit."""
    kit.check_cell(name)
    module = kit.primitives[name]
    gates = [(primitive, connections) for primitive, connections in module.gates if primitive in PRIMITIVES]
    if len(gates) != 1:
        raise KitError(f"{name}: {len(gates)} tri-state primitives in its Verilog model, expected 1")
    primitive, connections = gates[0]
    if len(connections) != 3:
        raise KitError(f"{name}: {primitive} has {len(connections)} connections, expected 3")
    output, data, enable = connections
    ports = kit.subcircuits[name].ports
    missing = [p for p in (output, data, enable) + SUPPLIES if p not in ports]
    if missing:
        raise KitError(f"{name}: subcircuit ports {ports} lack {', '.join(missing)}")
    if len(ports) != 5:
        raise KitError(f"{name}: subcircuit has ports {ports}, expected output, data, enable and two supplies")
    inverting, active_low = PRIMITIVES[primitive]
    return TristateCell(name, tuple(ports), output, data, enable, inverting, active_low, kit.drive(name))
