# Writes the kit's resistor and MIM PCells that the core's layout script reads in, one cell a size.
# Run as: klayout -zz -rd out=PATH -r layout/kit_cells.py (KLAYOUT_PATH set to the kit's klayout folder)
import pya

RESISTORS = {
    "res_7p63": "7.63u",
    "res_9p26": "9.26u",
    "res_38": "38u",
    "res_62p69": "62.69u",
    "res_63p81": "63.81u",
    "res_129": "129u",
    "res_155": "155u",
}
CAPACITORS = {
    "cap_21p61": ("21.61u", "21.61u"),
    "cap_19p43": ("19.43u", "19.43u"),
    "cap_bit0": ("3.75u", "4.97u"),
    "cap_bit1": ("3.75u", "8.73u"),
    "cap_bit2": ("3.75u", "17.15u"),
    "cap_bit3": ("3.75u", "33.97u"),
    "cap_20": ("20u", "20u"),
    "cap_10": ("10u", "10u"),
    "cap_neut": ("5.1u", "2.6u"),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
holder = layout.create_cell("kit_cells")


def place(name, pcell, params):
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"the kit has no PCell {pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    layout.delete_cell(variant.cell_index())
    holder.insert(pya.CellInstArray(static.cell_index(), pya.Trans()))


for name, length in RESISTORS.items():
    place(name, "rppd", {"w": "0.5u", "l": length, "b": 0})
for name, (width, length) in CAPACITORS.items():
    place(name, "cmim", {"w": width, "l": length})

layout.write(out)
for cell in sorted(layout.each_cell(), key=lambda c: c.name):
    print(cell.name, cell.dbbox())
