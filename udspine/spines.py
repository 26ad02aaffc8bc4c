# ------------------------------------------------------------------------------
# spines.py  project spine layouts extracted by Magic
# ------------------------------------------------------------------------------

from . import extract, layout
from .kit import Kit, netlist_pin_farad

LEAD_UM      = 10.0
DRIVER       = "sky130_fd_sc_hd__clkbuf_8"
PAIR_LAYER   = "met2"
FLOP         = "sky130_fd_sc_hd__dfrtp_1"

# RESET_B driver and CLK lead of each pair, by taps
# The 64-tap RESET_B spine is past buf_2's max_capacitance and max_transition, so that pair
# takes clkbuf_8 on both spines. The wider clkbuf_8 moves the row right and would stretch the
# RESET_B lead past its 20 um range (20.485 um), so the CLK lead is cut to 9.5 um (RESET_B 19.985 um).
PAIRS = {
    8:  {"driver": "sky130_fd_sc_hd__buf_2",    "lead_um": 10.0},
    64: {"driver": "sky130_fd_sc_hd__clkbuf_8", "lead_um": 9.5},
}


# ------------------------------------------------------------------------------
# nets
# ------------------------------------------------------------------------------

def members(drawn):
    """Each drawn spine with its net name and labels, spine first."""
    spines = [(drawn.spine, "")] + ([(drawn.partner, f"{drawn.partner.pin.lower()}_")] if drawn.partner else [])
    nets = {}
    for spine, prefix in spines:
        nets[f"{prefix}driver"] = (spine, [f"{prefix}driver"] + [f"{prefix}tap{index}"
                                                                  for index in range(1, spine.taps + 1)])
        if spine.neighbours:
            for name in layout.NEIGHBOURS:
                nets[name] = (None, [name] + [f"{name}{index}" for index in range(1, spine.taps + 1)])
    return nets


def cells_farad(kit, drawn, nets):
    """Pin capacitance of each cell netlist at its label, and the part of it to the other spine."""
    pins = {net: spine.pin for net, (spine, _) in nets.items() if spine is not None}
    result = {}
    for net, (spine, labels) in nets.items():
        if spine is None:
            continue
        tap = netlist_pin_farad(kit.netlist(spine.cell), kit.cell_name(spine.cell), spine.pin)
        driver = kit.cell_name(spine.driver)
        result[labels[0]] = {"total": netlist_pin_farad(kit.netlist(driver), driver,
                                                        kit.outputs(driver)[0])["total"], "to": {}}
        to = {other: tap["to"].get(pin, 0.0) for other, pin in pins.items() if other != net}
        for label in labels[1:]:
            result[label] = {"total": tap["total"], "to": {other: farad for other, farad in to.items() if farad}}
    return result


# ------------------------------------------------------------------------------
# one layout
# ------------------------------------------------------------------------------

def extract_layout(root, corner, drawn, kit=None):
    """Magic's networks of one layout, also written to its network.sp, or the reason it is refused."""
    kit = kit or Kit(corner=corner, root=root)
    try:
        script = layout.write_spine(root, corner, drawn, kit)
    except layout.LayoutError as error:
        return {"layout": drawn.name, "refused": str(error), "networks": {}}
    folder, style = extract.magic(script, kit)
    nets = members(drawn)
    networks = extract.read_spine(folder, {net: labels for net, (_, labels) in nets.items()},
                                  cells_farad(kit, drawn, nets), style)
    (folder / "network.sp").write_text(extract.subcircuit(
        networks, "spine", f"{drawn.name} at {corner}, extracted by Magic with style {style}, "
                           f"cut at its labels; written by udspine check extraction"))
    return {"layout": drawn.name, "refused": None, "networks": networks}
