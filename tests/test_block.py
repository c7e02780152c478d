"""egrv block: the netlist reader, the routed-block check, the flow's libraries and the testbench."""

import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter

import pytest

from egrv.block import (FILL_MASTERS, ROOT, BlockError, check_netlist, compare, flow_command, read_netlist,
                        read_odb, run_testbench)

NETLIST = ROOT / "block" / "pipeline" / "pipeline.v"
ROUTED = ROOT / "build" / "block" / "6_final.odb"

HAND = {"stage_1": "eg_c2rst_1", "done_join": "eg_c3_1", "completion_gate": "eg_c2asym_1", "ack_join_ab": "eg_c2sym_1",
        "ack_join_cd": "eg_c2rs_1", "ack_join_cde": "eg_c2_1", "ack_root": "eg_c2wk_2", "ack_in_buffer": "sg13g2_buf_2"}


def routed_map(**changes):
    routed = {name: {"master": master, "port": name == "ack_in_buffer"} for name, master in HAND.items()}
    routed.update(changes)
    return routed


def write(path, text):
    path.write_text(text)
    return path


# Netlist reader

def test_pipeline_netlist():
    masters = Counter(read_netlist(NETLIST).values())

    assert masters == {"eg_c2rst_1": 4, "eg_c2wk_1": 1, "eg_c2_1": 1, "eg_c3_1": 1, "eg_c2sym_1": 1, "eg_c2asym_1": 1,
                       "eg_c2rs_1": 1, "eg_c2wk_2": 1, "sg13g2_inv_1": 4, "sg13g2_buf_2": 3}


def test_netlist_uses_every_listed_cell_and_only_kit_buffers_and_inverters():
    listed = tomllib.loads((ROOT / "signoff" / "egrv.toml").read_text())["library"]["cells"]
    masters = set(read_netlist(NETLIST).values())

    assert set(listed) <= masters
    assert all(m in listed or m.startswith(("sg13g2_buf_", "sg13g2_inv_")) for m in masters)


def test_netlist_reader_names_and_escaped_identifiers(tmp_path):
    netlist = write(tmp_path / "n.v", "module top (A, Y);\n input A; output Y; wire n;\n"
                    "  // comment with ; inside\n  sg13g2_inv_1 \\first/inv (.A(A), .Y(n));\n"
                    "  /* block; comment */ sg13g2_buf_1 second (.A(n), .X(Y));\nendmodule\n")

    assert read_netlist(netlist) == {"first/inv": "sg13g2_inv_1", "second": "sg13g2_buf_1"}


@pytest.mark.parametrize("body, message", [
    ("assign Y = A;", "cannot read statement"),
    ("sg13g2_inv_1 one (.A(A), .Y(Y)); sg13g2_inv_1 one (.A(A), .Y(Y));", "appears twice"),
    ("sg13g2_inv_1 row [3:0] (.A(A), .Y(Y));", "instance arrays"),
    ("sg13g2_inv_1 one .A(A), .Y(Y);", "cannot read statement"),
    ("", "no instances"),
])
def test_netlist_reader_refuses(tmp_path, body, message):
    netlist = write(tmp_path / "n.v", f"module top (A, Y);\n input A; output Y;\n {body}\nendmodule\n")

    with pytest.raises(BlockError, match=message):
        read_netlist(netlist)


def test_netlist_reader_refuses_two_modules_and_a_missing_file(tmp_path):
    netlist = write(tmp_path / "n.v", "module a (); endmodule\nmodule b (); endmodule\n")

    with pytest.raises(BlockError, match="expected one module, found 2"):
        read_netlist(netlist)
    with pytest.raises(BlockError, match="netlist missing"):
        read_netlist(tmp_path / "none.v")


# Comparison

def test_equal_maps_pass():
    assert compare(HAND, routed_map()) == ([], {})


def test_fill_and_port_buffers_are_counted():
    problems, added = compare(HAND, routed_map(
        FILLER_0=dict(master="sg13g2_fill_1", port=False),
        FILLER_1=dict(master="sg13g2_decap_8", port=False),
        output1=dict(master="sg13g2_buf_4", port=True),
    ))

    assert problems == []
    assert added == {"sg13g2_fill_1": 1, "sg13g2_decap_8": 1, "port buffer sg13g2_buf_4": 1}


@pytest.mark.parametrize("changes, message", [
    ({"stage_1": None}, "stage_1 (eg_c2rst_1) is missing"),
    ({"completion_gate": dict(master="eg_c2_1", port=False)}, "completion_gate is eg_c2_1 in the routed block"),
    ({"done_join": dict(master="eg_c2_1", port=False)}, "done_join is eg_c2_1 in the routed block, eg_c3_1"),
    ({"ack_join_cde": dict(master="eg_c2wk_1", port=False)}, "ack_join_cde is eg_c2wk_1 in the routed block, eg_c2_1"),
    ({"ack_join_ab": dict(master="eg_c2_1", port=False)}, "ack_join_ab is eg_c2_1 in the routed block, eg_c2sym_1"),
    ({"ack_join_cd": dict(master="eg_c2_1", port=False)}, "ack_join_cd is eg_c2_1 in the routed block, eg_c2rs_1"),
    ({"ack_root": dict(master="eg_c2wk_1", port=False)}, "ack_root is eg_c2wk_1 in the routed block, eg_c2wk_2"),
    ({"rebuffer1": dict(master="sg13g2_buf_1", port=False)}, "rebuffer1 (sg13g2_buf_1) is not in the netlist"),
    ({"output1": dict(master="sg13g2_inv_2", port=True)}, "output1 (sg13g2_inv_2) is not in the netlist"),
    ({"tie_1": dict(master="sg13g2_tiehi", port=False)}, "tie_1 (sg13g2_tiehi) is not in the netlist"),
])
def test_differences_fail(changes, message):
    routed = routed_map(**{k: v for k, v in changes.items() if v is not None})
    for name in [k for k, v in changes.items() if v is None]:
        del routed[name]

    problems, _ = compare(HAND, routed)

    assert len(problems) == 1 and message in problems[0]


# The routed block, and copies of it edited with openroad -python

EDIT = """
import sys
import odb

db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
block = db.getChip().getBlock()
{body}
odb.write_db(db, sys.argv[2])
"""

# A buffer cut into NET before the pin PIN of instance LOAD
INSERT_BUFFER = """
load = block.findInst("{load}")
load.setDoNotTouch(False)
iterm = load.findITerm("{pin}")
old = iterm.getNet()
new = odb.dbNet.create(block, "extra_net")
iterm.disconnect()
iterm.connect(new)
buffer = odb.dbInst.create(block, db.findMaster("sg13g2_buf_1"), "extra_buffer")
buffer.findITerm("A").connect(old)
buffer.findITerm("X").connect(new)
"""


@pytest.fixture(scope="module")
def routed():
    assert ROUTED.is_file(), f"{ROUTED} missing: run egrv block pipeline first"
    return ROUTED


def edited(tmp_path, routed, body):
    script = write(tmp_path / "edit.py", EDIT.format(body=body))
    output = tmp_path / "edited.odb"
    run = subprocess.run(["openroad", "-python", "-exit", str(script), str(routed), str(output)],
                         capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0 and output.is_file(), run.stdout + run.stderr
    return output


def test_routed_block_matches_netlist(routed):
    count, added = check_netlist(NETLIST, routed)

    assert count == 18
    assert added and set(added) <= set(FILL_MASTERS)


def test_routed_block_with_an_instance_removed_fails(tmp_path, routed):
    odb = edited(tmp_path, routed, 'inst = block.findInst("stage_3")\n'
                                   'inst.setDoNotTouch(False)\nodb.dbInst.destroy(inst)')

    with pytest.raises(BlockError, match=r"stage_3 \(eg_c2rst_1\) is missing"):
        check_netlist(NETLIST, odb)


def test_routed_block_with_a_master_swapped_fails(tmp_path, routed):
    odb = edited(tmp_path, routed, 'inst = block.findInst("ack_join_ab")\ninst.setDoNotTouch(False)\n'
                                   'assert inst.swapMaster(db.findMaster("eg_c2_1"))')

    with pytest.raises(BlockError, match="ack_join_ab is eg_c2_1 in the routed block, eg_c2sym_1"):
        check_netlist(NETLIST, odb)


def test_routed_block_with_an_extra_buffer_fails(tmp_path, routed):
    odb = edited(tmp_path, routed, INSERT_BUFFER.format(load="stage_3", pin="A"))

    assert read_odb(odb)["extra_buffer"] == {"master": "sg13g2_buf_1", "port": False}
    with pytest.raises(BlockError, match=r"extra_buffer \(sg13g2_buf_1\) is not in the netlist"):
        check_netlist(NETLIST, odb)


def test_routed_block_with_a_port_buffer_passes(tmp_path, routed):
    odb = edited(tmp_path, routed, INSERT_BUFFER.format(load="stage_1", pin="RESET_B"))

    count, added = check_netlist(NETLIST, odb)

    assert added["port buffer sg13g2_buf_1"] == 1


def test_missing_routed_block_fails(tmp_path):
    with pytest.raises(BlockError, match="routed database missing"):
        check_netlist(NETLIST, tmp_path / "6_final.odb")


@pytest.mark.parametrize("garble", ["truncated", "text", "empty"])
def test_garbled_routed_block_fails(tmp_path, routed, garble):
    odb = tmp_path / "6_final.odb"
    if garble == "truncated":
        odb.write_bytes(routed.read_bytes()[:4000])
    elif garble == "text":
        odb.write_text("not a database\n")
    else:
        odb.write_bytes(b"")

    with pytest.raises(BlockError, match="openroad could not read"):
        check_netlist(NETLIST, odb)


# Flow variables

def flow_variables(tmp_path, *names):
    command = flow_command("pipeline", work=tmp_path) + [f"print-{name}" for name in names]
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    assert set(values) == set(names), run.stdout
    return values


def test_flow_reads_our_liberty_at_every_corner(tmp_path):
    typ, slow = str(ROOT / "lib" / "egrv_typ_1p20V_27C.lib"), str(ROOT / "lib" / "egrv_slow_1p08V_125C.lib")

    values = flow_variables(tmp_path, "LIB_FILES", "TYP_LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES")

    assert typ in values["LIB_FILES"] and typ in values["TYP_LIB_FILES"]
    assert slow in values["SLOW_LIB_FILES"]
    assert typ in values["FAST_LIB_FILES"]
    assert any("sg13g2_stdcell_typ" in path for path in values["LIB_FILES"])


def test_flow_settings_keep_the_netlist(tmp_path):
    values = flow_variables(tmp_path, "SYNTH_NETLIST_FILES", "GPL_TIMING_DRIVEN", "SKIP_INCREMENTAL_REPAIR",
                            "POST_PDN_TCL", "OR_SEED", "FILL_CELLS", "ADDITIONAL_LEFS", "ADDITIONAL_GDS")

    assert values["SYNTH_NETLIST_FILES"] == [str(NETLIST)]
    assert values["GPL_TIMING_DRIVEN"] == ["0"] and values["SKIP_INCREMENTAL_REPAIR"] == ["1"]
    assert values["POST_PDN_TCL"] == [str(ROOT / "block" / "pipeline" / "dont_touch.tcl")]
    assert len(values["OR_SEED"]) == 1
    assert tuple(values["FILL_CELLS"]) == FILL_MASTERS
    for cell in sorted({m for m in read_netlist(NETLIST).values() if m.startswith("eg_")}):
        assert str(ROOT / "lef" / f"{cell}.lef") in values["ADDITIONAL_LEFS"]
        assert str(ROOT / "build" / "gds" / f"{cell}.gds") in values["ADDITIONAL_GDS"]


def test_flow_cores_follow_the_affinity():
    assert f"NUM_CORES={len(os.sched_getaffinity(0))}" in flow_command("pipeline")


# Testbench

def copy_with_netlist(tmp_path, old=None, new=None):
    folder = tmp_path / "block" / "pipeline"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "block" / "pipeline" / "testbench.v", folder)
    shutil.copytree(ROOT / "verilog", tmp_path / "verilog")
    text = NETLIST.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    write(folder / "pipeline.v", text)
    return tmp_path


def test_testbench_passes(tmp_path):
    verdict = run_testbench("pipeline", work=tmp_path)

    assert verdict.startswith("PASS pipeline testbench: reset, 9 handshakes in, 9 out")
    assert re.search(r", [1-9]\d* REQ_OUT falls before DONE$", verdict), verdict


@pytest.mark.parametrize("old, new, error", [
    # stage_3 outside reset shows as x
    ("stage_3 (.A(request_2), .B(ack_b_3), .RESET_B(RESET_B)", "stage_3 (.A(request_2), .B(ack_b_3), .RESET_B(1'b1)",
     "stage_3 not cleared by reset"),
    # REQ_OUT no longer waits for the completion
    ("eg_c2asym_1 completion_gate (.A(request_4), .B(done), .Y(request_done));",
     "sg13g2_buf_1 completion_gate (.A(request_4), .X(request_done));", "REQ_OUT rose before all three DONE inputs"),
    # REQ_OUT waits for the completion's return to zero
    ("eg_c2asym_1 completion_gate", "eg_c2_1 completion_gate",
     "REQ_OUT never fell before the completion returned to zero"),
    # DONE_B ignored by the done join
    ("done_join (.A(DONE_A), .B(DONE_B)", "done_join (.A(DONE_A), .B(DONE_A)",
     "REQ_OUT rose before all three DONE inputs"),
    # the done join's C on DONE_B, so DONE_C is ignored
    ("done_join (.A(DONE_A), .B(DONE_B), .C(DONE_C)", "done_join (.A(DONE_A), .B(DONE_B), .C(DONE_B)",
     "done join rose before all three DONE inputs"),
    # the old two-input done join, with DONE_C left open
    ("eg_c3_1 done_join (.A(DONE_A), .B(DONE_B), .C(DONE_C), .Y(done));",
     "eg_c2_1 done_join (.A(DONE_A), .B(DONE_B), .Y(done));", "REQ_OUT rose before all three DONE inputs"),
    # an AND gate as the done join, which falls with the first DONE input
    ("eg_c3_1 done_join (.A(DONE_A), .B(DONE_B), .C(DONE_C), .Y(done));",
     "sg13g2_and3_1 done_join (.A(DONE_A), .B(DONE_B), .C(DONE_C), .X(done));",
     "done join fell before all three DONE inputs fell"),
    # ACK_OUT_B ignored by the A and B join
    ("ack_join_ab (.A(ACK_OUT_A), .B(ACK_OUT_B)", "ack_join_ab (.A(ACK_OUT_A), .B(ACK_OUT_A)",
     "REQ_OUT fell before all five acknowledges"),
    # ACK_OUT_D ignored by the C and D join
    ("ack_join_cd (.A(ACK_OUT_C), .B(ACK_OUT_D)", "ack_join_cd (.A(ACK_OUT_C), .B(ACK_OUT_C)",
     "REQ_OUT fell before all five acknowledges"),
    # C and D joined by an AND gate, which falls with the first acknowledge
    ("eg_c2rs_1 ack_join_cd (.A(ACK_OUT_C), .B(ACK_OUT_D), .Y(ack_cd));",
     "sg13g2_and2_1 ack_join_cd (.A(ACK_OUT_C), .B(ACK_OUT_D), .X(ack_cd));",
     "ACK_OUT_ALL fell before all five acknowledges fell"),
    # C and D joined by eg_c2asym_1, which falls with D alone
    ("eg_c2rs_1 ack_join_cd (.A(ACK_OUT_C), .B(ACK_OUT_D), .Y(ack_cd));",
     "eg_c2asym_1 ack_join_cd (.A(ACK_OUT_D), .B(ACK_OUT_C), .Y(ack_cd));",
     "ACK_OUT_ALL fell before all five acknowledges fell"),
    # ACK_OUT_E ignored by the join of E with the C and D pair
    ("ack_join_cde (.A(ack_cd), .B(ACK_OUT_E)", "ack_join_cde (.A(ack_cd), .B(ack_cd)",
     "REQ_OUT fell before all five acknowledges"),
    # C, D and E ignored by the root join
    ("ack_root (.A(ack_ab), .B(ack_cde)", "ack_root (.A(ack_ab), .B(ack_ab)",
     "REQ_OUT fell before all five acknowledges"),
    # ACK_OUT_ALL taken from the A and B pair
    ("ack_out_buffer (.A(ack_out)", "ack_out_buffer (.A(ack_ab)", "ACK_OUT_ALL rose before all five acknowledges"),
    # the acknowledge of stage_2 taken from the wrong stage
    ("ack_inverter_2 (.A(request_3)", "ack_inverter_2 (.A(request_4)", "handshakes did not finish"),
])
def test_testbench_fails_on_a_broken_netlist(tmp_path, old, new, error):
    root = copy_with_netlist(tmp_path, old, new)

    with pytest.raises(BlockError, match="testbench failed") as failure:
        run_testbench("pipeline", root=root, work=tmp_path / "work")
    assert error in str(failure.value)
