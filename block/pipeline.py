# ============================================================================
# pipeline.py   writes block/pipeline.v, the pipeline netlist
# ============================================================================

import argparse
import sys

LANES = 4

# ---------------------------------------------------------------- chain
# Each gate after the clocked opening NAND flips the precharge level, so the
# evaluation edges alternate: a HI-skew cell where the output rises, a LO-skew
# cell where it falls. Inputs name a chain net of this lane (0) or of the next
# lane (1), which ties the lanes into one logic block.
CHAIN = (
    ("nand_a", "tiskew_nand2h_1", {"A": (1, 0), "B": (1, 1)}),
    ("nor",    "tiskew_nor2l_1",  {"A": (2, 0), "B": (2, 1)}),
    ("nand_b", "tiskew_nand2h_1", {"A": (3, 0), "B": (3, 1)}),
    ("inv_a",  "tiskew_invl_1",   {"A": (4, 0)}),
    ("inv_b",  "tiskew_invh_1",   {"A": (5, 0)}),
)
CHAIN_END = len(CHAIN) + 1

# ---------------------------------------------------------------- AND-NOR lane
# Lane 0 takes an AND-NOR (aoi) in place of the NOR, which evaluates on a
# falling edge like it, with B1 from the lane after next. The collapsed cell leaves Y
# undriven for A1 & !A2 & !B1, where Y holds its precharged high level, which
# is the value of the function there.
LANE_STAGES = {
    ("b1", 0): {"nor": ("aoi", "tiskew_a21oil_1",  {"A1": (2, 0), "A2": (2, 1), "B1": (2, 2)})},
    ("b2", 0): {"nor": ("aoi", "tiskew_a21oilc_1", {"A1": (2, 0), "A2": (2, 1), "B1": (2, 2)})},
}

# ---------------------------------------------------------------- blocks
# Block 1 evaluates while CLK is high, behind latch A (transparent low).
# Block 2 evaluates while CLK is low, behind latch B (transparent high).
# Block 2's last two stages drive the output ports, so a drive-4 HI-skew
# inverter drives each Y, and a drive-4 LO-skew inverter drives its input.
BLOCKS = (
    {"name": "b1", "latch": "sg13g2_dllrq_1", "gate_pin": "GATE_N", "clock": "CLK_A",
     "phase": "CLK_A", "extra": {"RESET_B": "RST_N"}, "masters": {}},
    {"name": "b2", "latch": "sg13g2_dlhq_1", "gate_pin": "GATE", "clock": "CLK_B",
     "phase": "CLK_N", "extra": {}, "masters": {"inv_a": "tiskew_invl_4", "inv_b": "tiskew_invh_4"}},
)

# ---------------------------------------------------------------- clock
# Every clock load is dont_touch, so clock tree synthesis cannot rewire them.
# Two kit buffers split the port's load between the blocks instead.
CLOCK_TREE = (
    ("sg13g2_buf_2", "clk_buf_a", {"A": "CLK", "X": "CLK_A"}),
    ("sg13g2_buf_2", "clk_buf_b", {"A": "CLK", "X": "CLK_B"}),
    ("sg13g2_inv_1", "clk_inv",   {"A": "CLK_B", "Y": "CLK_N"}),
)


# ---------------------------------------------------------------- kit twin
# The twin of the pipeline study takes the kit cell of each Tiskew logic
# cell's function and drive, and keeps everything else.
KIT_TWIN = {
    "tiskew_invh_1":   "sg13g2_inv_1",
    "tiskew_invl_1":   "sg13g2_inv_1",
    "tiskew_invh_4":   "sg13g2_inv_4",
    "tiskew_invl_4":   "sg13g2_inv_4",
    "tiskew_nand2h_1": "sg13g2_nand2_1",
    "tiskew_nor2l_1":  "sg13g2_nor2_1",
    "tiskew_a21oil_1":  "sg13g2_a21oi_1",
    "tiskew_a21oilc_1": "sg13g2_a21oi_1",
}


def chain_net(block, lane, stage):
    return f"{block}_l{lane % LANES}_n{stage}"


def instance(master, name, pins):
    joined = ", ".join(f".{pin}({net})" for pin, net in pins.items())
    return f"  {master} {name} ({joined});"


def netlist(twin=False):
    target = "pipeline_kit.v" if twin else "pipeline.v"
    title = "kit-cell twin of the skewed-logic pipeline" if twin else "skewed-logic pipeline, four lanes"
    lines = [
        "// ==========================================================================",
        f"// {target}   {title}",
        "// ==========================================================================",
        f"// Written by block/pipeline.py; edit that file and run `make block/{target}`.",
        "",
        "module pipeline (CLK, RST_N, WAKE, D, Y);",
        "  input        CLK;",
        "  input        RST_N;",
        "  input        WAKE;",
        f"  input  [{LANES - 1}:0] D;",
        f"  output [{LANES - 1}:0] Y;",
        "",
    ]
    lines += [f"  wire {pins[list(pins)[-1]]};" for _, _, pins in CLOCK_TREE]

    wires = []
    cells = []
    for index, block in enumerate(BLOCKS):
        name = block["name"]
        cells.append(f"  // {name}")
        for lane in range(LANES):
            if index == 0:
                data_in = f"D[{lane}]"
            else:
                data_in = chain_net(BLOCKS[index - 1]["name"], lane, CHAIN_END)
            latched = f"{name}_l{lane}_q"
            wires.append(latched)

            pins = {"D": data_in, block["gate_pin"]: block["clock"]}
            pins.update(block["extra"])
            pins["Q"] = latched
            cells.append(instance(block["latch"], f"{name}_l{lane}_latch", pins))

            opening = chain_net(name, lane, 1)
            wires.append(opening)
            cells.append(instance("sg13g2_nand2_1", f"{name}_l{lane}_open",
                                  {"A": latched, "B": block["phase"], "Y": opening}))

            for stage, (label, master, inputs) in enumerate(CHAIN, start=2):
                label, master, inputs = LANE_STAGES.get((name, lane), {}).get(label, (label, master, inputs))
                pins = {pin: chain_net(name, lane + offset, source)
                        for pin, (source, offset) in inputs.items()}
                if index == len(BLOCKS) - 1 and stage == CHAIN_END:
                    pins["Y"] = f"Y[{lane}]"
                else:
                    pins["Y"] = chain_net(name, lane, stage)
                    wires.append(pins["Y"])
                master = block["masters"].get(label, master)
                if twin:
                    master = KIT_TWIN[master]
                cells.append(instance(master, f"{name}_l{lane}_{label}", pins))
        cells.append("")

    lines += [f"  wire {wire};" for wire in wires]
    lines += ["", "  // clock"]
    lines += [instance(master, name, pins) for master, name, pins in CLOCK_TREE]
    lines += [""]
    lines += cells
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the pipeline netlist")
    parser.add_argument("--out", default="-")
    parser.add_argument("--twin", action="store_true", help="every Tiskew logic cell as its kit cell")
    args = parser.parse_args(argv)
    text = netlist(args.twin)
    if args.out == "-":
        sys.stdout.write(text)
    else:
        with open(args.out, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
