# ============================================================================
# make_cases.py   writes the edited final netlists of the block checks
# ============================================================================
# The case_*.v netlists are written from final.v, a copy of the routed block's
# build/block/6_final.v, into the folder given: python tests/cases/block/make_cases.py DIR
# tests/test_block_checks.py writes them into a scratch folder and turns each
# into an OpenROAD database with write_odb.py.

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
FINAL = HERE / "final.v"

HEADER = re.compile(r"^ tiskew_hdr_1 [^;]*;\n", re.MULTILINE)
ENO_WIRE = re.compile(r"^ wire PSW_ROW_\w+_ENO;\n", re.MULTILINE)


def wire(name):
    return ("\n wire b1_l0_n1;\n", f"\n wire b1_l0_n1;\n wire {name};\n")


def ahead(line):
    """Edit that puts an instance ahead of endmodule."""
    return ("\nendmodule", f"\n{line}\nendmodule")


# ---------------------------------------------------------------- cases
# name: (what the edit does, textual edits each matching exactly once)
CASES = {
    "chain_buffer": ("kit buffer spliced between the ENO of PSW_ROW_12_0 and the EN of PSW_ROW_13_0", [
        (" PSW_ROW_13_0 (.EN(PSW_ROW_12_0_ENO),", " PSW_ROW_13_0 (.EN(chain_buf_x),"),
        wire("chain_buf_x"),
        ahead(" sg13g2_buf_1 chain_buf (.A(PSW_ROW_12_0_ENO),\n    .X(chain_buf_x));"),
    ]),
    "wake_buffer": ("WAKE reaches PSW_ROW_12_0 through a kit buffer, as a placement port buffer", [
        (" PSW_ROW_12_0 (.EN(WAKE),", " PSW_ROW_12_0 (.EN(net1),"),
        wire("net1"),
        ahead(" sg13g2_buf_1 input1 (.A(WAKE),\n    .X(net1));"),
    ]),
    "en_undriven": ("EN of PSW_ROW_14_0 on a net that nothing drives", [
        (" PSW_ROW_14_0 (.EN(PSW_ROW_13_0_ENO),", " PSW_ROW_14_0 (.EN(PSW_ROW_14_0_EN),"),
        wire("PSW_ROW_14_0_EN"),
    ]),
    "en_open": ("EN of PSW_ROW_14_0 left unconnected", [
        (" PSW_ROW_14_0 (.EN(PSW_ROW_13_0_ENO),", " PSW_ROW_14_0 (.EN(),"),
    ]),
    "two_drivers": ("ENO of PSW_ROW_17_0 joins PSW_ROW_16_1_ENO, the EN net of PSW_ROW_17_1", [
        (" PSW_ROW_17_0 (.EN(PSW_ROW_16_0_ENO));", " PSW_ROW_17_0 (.EN(PSW_ROW_16_0_ENO),\n    .ENO(PSW_ROW_16_1_ENO));"),
    ]),
    "header_loop": ("PSW_ROW_17_0 and PSW_ROW_17_1 drive each other's EN", [
        (" PSW_ROW_17_0 (.EN(PSW_ROW_16_0_ENO));", " PSW_ROW_17_0 (.EN(PSW_ROW_17_1_ENO),\n    .ENO(PSW_ROW_17_0_ENO));"),
        (" PSW_ROW_17_1 (.EN(PSW_ROW_16_1_ENO));", " PSW_ROW_17_1 (.EN(PSW_ROW_17_0_ENO),\n    .ENO(PSW_ROW_17_1_ENO));"),
        wire("PSW_ROW_17_0_ENO"),
        wire("PSW_ROW_17_1_ENO"),
    ]),
    "no_headers": ("every header and ENO wire removed", [
        (HEADER, ""),
        (ENO_WIRE, ""),
    ]),
    "wake_not_port": ("WAKE dropped from the ports and declared as a wire", [
        ("    WAKE,\n", ""),
        (" input WAKE;\n", " wire WAKE;\n"),
    ]),
    "wake_output": ("WAKE declared as an output", [
        (" input WAKE;\n", " output WAKE;\n"),
    ]),
    "master_swap": ("b1_l0_nand_a swapped for its kit counterpart", [
        (" tiskew_nand2h_1 b1_l0_nand_a ", " sg13g2_nand2_1 b1_l0_nand_a "),
    ]),
    "missing_instance": ("b2_l1_nor removed", [
        (" tiskew_nor2l_1 b2_l1_nor (.Y(b2_l1_n3),\n    .A(b2_l1_n2),\n    .B(b2_l2_n2));\n", ""),
    ]),
    "pins_swapped": ("A and B of b1_l2_nand_b swapped", [
        (" b1_l2_nand_b (.Y(b1_l2_n4),\n    .A(b1_l2_n3),\n    .B(b1_l3_n3));",
         " b1_l2_nand_b (.Y(b1_l2_n4),\n    .A(b1_l3_n3),\n    .B(b1_l2_n3));"),
    ]),
    "extra_load": ("kit buffer hung as a load on the chain net b1_l0_n3", [
        wire("hold_x"),
        ahead(" sg13g2_buf_1 hold_buf (.A(b1_l0_n3),\n    .X(hold_x));"),
    ]),
    "extra_fill": ("fill cell with no pins", [
        ahead(" sg13g2_fill_1 FILLER_0_0 ();"),
    ]),
    "extra_decap": ("decap cell with only its supply pins connected", [
        wire("VDD_SW"),
        wire("VSS"),
        ahead(" sg13g2_decap_4 DECAP_0 (.VDD(VDD_SW),\n    .VSS(VSS));"),
    ]),
    "extra_supply_on_chain": ("decap cell whose VDD pin sits on the chain net b1_l0_n3", [
        wire("VSS"),
        ahead(" sg13g2_decap_4 DECAP_0 (.VDD(b1_l0_n3),\n    .VSS(VSS));"),
    ]),
    "header_supply_on_chain": ("header PSW_ROW_17_1 with its TVDD pin on the chain net b1_l0_n3", [
        (" PSW_ROW_17_1 (.EN(PSW_ROW_16_1_ENO));", " PSW_ROW_17_1 (.EN(PSW_ROW_16_1_ENO),\n    .TVDD(b1_l0_n3));"),
    ]),
    "escaped": ("escaped names for one net and one instance, each equal to its plain name", [
        (" sg13g2_nand2_1 b1_l0_open (.Y(b1_l0_n1),", " sg13g2_nand2_1 \\b1_l0_open  (.Y(\\b1_l0_n1 ),"),
    ]),
    "escaped_bit": ("escaped name \\D[0] on b1_l0_latch.D, a scalar net apart from bit 0 of bus D", [
        (".D(D[0]),", ".D(\\D[0] ),"),
    ]),
    "port_missing": ("port RST_N dropped", [
        ("module pipeline (CLK,\n    RST_N,\n", "module pipeline (CLK,\n"),
        (" input RST_N;\n", " wire RST_N;\n"),
    ]),
    "port_direction": ("port RST_N declared as an inout", [
        (" input RST_N;\n", " inout RST_N;\n"),
    ]),
    "module_renamed": ("module renamed pipeline_x", [
        ("module pipeline (", "module pipeline_x ("),
    ]),
    "assign": ("assign statement that joins PSW_ROW_12_0_ENO to WAKE", [
        ahead(" assign PSW_ROW_12_0_ENO = WAKE;"),
    ]),
}

# Cut inside the b1_l1_latch instance.
CUT_AFTER = " sg13g2_dllrq_1 b1_l1_latch (.D(D[1]),\n    .GATE_N(CLK_A),"


def apply(text, edits):
    for old, new in edits:
        if isinstance(old, re.Pattern):
            text, count = old.subn(new, text)
            if count == 0:
                raise ValueError(f"{old.pattern!r} matches nothing in {FINAL.name}")
        else:
            if text.count(old) != 1:
                raise ValueError(f"{old!r} occurs {text.count(old)} times in {FINAL.name}")
            text = text.replace(old, new)
    return text


def cases():
    """Text of every case file, by file name."""
    final = FINAL.read_text()
    texts = {}
    for name, (what, edits) in CASES.items():
        texts[f"case_{name}.v"] = (f"// Written by make_cases.py from final.v: {what}\n"
                                   + apply(final, edits))
    if final.count(CUT_AFTER) != 1:
        raise ValueError(f"cut point occurs {final.count(CUT_AFTER)} times in {FINAL.name}")
    texts["case_cut_off.v"] = ("// Written by make_cases.py from final.v: cut off inside b1_l1_latch\n"
                               + final[:final.index(CUT_AFTER) + len(CUT_AFTER)])
    return texts


def main(argv=None):
    folder = Path((argv or sys.argv[1:])[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in cases().items():
        (folder / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
