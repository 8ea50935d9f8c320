"""Kit model names and terminal order of the devices bias_core uses."""

from __future__ import annotations

MOS = ("d", "g", "s", "b")
RESISTOR = ("r0", "r1", "b")

# device, kit model, terminals in netlist order
DEVICES = {
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", MOS),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", MOS),
    "nfet_03v3_nvt": ("sky130_fd_pr__nfet_03v3_nvt", MOS),
    "res_xhigh_po": ("sky130_fd_pr__res_xhigh_po", RESISTOR),
}
MODEL = {device: model for device, (model, _) in DEVICES.items()}
TERMINALS = {model: terminals for model, terminals in DEVICES.values()}
