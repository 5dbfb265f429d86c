"""Datasheet generator: sign-off tables, sources, ports, registers and plots."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import datasheet  # noqa: E402
import datasheet_rtl as rtl  # noqa: E402
import datasheet_runs as runs  # noqa: E402


def small_rows(values_text=None, tmp_path=None):
    config = runs.load_config("datasheet.toml", CASES)
    table = runs.read_table(CASES / "datasheet_table.md")
    values_path = CASES / "datasheet_values.csv"
    if values_text is not None:
        values_path = tmp_path / "values.csv"
        values_path.write_text(values_text)
    return runs.join_rows(config, table, runs.read_values(values_path))


def by_row(cells):
    return {cell[0]: cell[1:] for cell in cells}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Sign-off tables

def test_known_table_gives_known_rows():
    rows = runs.read_table(CASES / "datasheet_table.md")
    assert [row["about"] for row in rows][:3] == ["Lowest frequency", "Quadrature error under mismatch",
                                                  "Divider top frequency"]
    assert rows[0]["limit"] == "at most 3.12" and rows[0]["worst"] == 3.05 and rows[0]["where"] == "ff"
    assert [row["state"] for row in rows] == ["met", "met", "missed", "met", "met", "not measured"]
    assert [row["stretch"] for row in rows] == [False] * 5 + [True]
    assert rows[5]["worst"] is None


def test_values_keep_corner_and_sample():
    values = runs.read_values(CASES / "datasheet_values.csv")
    mismatch = [value for value in values if value["row"] == "quad_mismatch"]
    assert [(value["corner"], value["sample"], value["value"]) for value in mismatch] == [
        ("tt", 1, 0.2), ("tt", 2, 2.1)]


def test_corner_tables_hold_known_values():
    rows = small_rows()
    tt = by_row(runs.corner_rows(rows, "tt"))
    ss = by_row(runs.corner_rows(rows, "ss"))
    assert tt["Lowest frequency"][:2] == ["at most 3.12 GHz", "2.9"]
    assert ss["Lowest frequency"][1] == "2.75"
    assert ss["Divider top frequency"][1] == "3.8"
    assert tt["Small-signal gain"][1] == "26"
    assert tt["Integrated jitter, stretch goal (stretch)"][1] == "not measured"


def test_rows_of_fewer_corners_stay_out_of_the_others():
    rows = small_rows()
    ss = by_row(runs.corner_rows(rows, "ss"))
    assert "Quadrature error under mismatch" not in ss
    assert "Integrated jitter, stretch goal (stretch)" not in ss


@pytest.mark.parametrize("order", [("0.2", "2.1"), ("2.1", "0.2")])
def test_sample_range_does_not_depend_on_order(tmp_path, order):
    text = (CASES / "datasheet_values.csv").read_text()
    text = text.replace("tt sample 1,0.2", f"tt sample 1,{order[0]}").replace("tt sample 2,2.1",
                                                                              f"tt sample 2,{order[1]}")
    tt = by_row(runs.corner_rows(small_rows(text, tmp_path), "tt"))
    assert tt["Quadrature error under mismatch"][1] == "0.2 to 2.1 (2 samples)"


def test_sources_come_from_the_configuration():
    rows = small_rows()
    tt = by_row(runs.corner_rows(rows, "tt"))
    assert tt["Lowest frequency"][3] == "extracted layout"
    assert tt["Divider top frequency"][3] == "schematic divider chain"
    assert tt["Small-signal gain"][3] == "schematic"
    assert tt["Lock time"][3] == "model, fitted to the extracted layout"


def test_sources_without_the_extracted_key_are_schematic(tmp_path):
    for name in ("datasheet_limits.toml", "datasheet.toml"):
        text = (CASES / name).read_text()
        write(tmp_path / name, text.replace('extracted = "core_extracted.spice"\n', ""))
    config = runs.load_config("datasheet.toml", tmp_path)
    spec = {"figure": "osc.fmin_ghz"}
    assert runs.source(config, spec, "schematic") == "schematic"
    assert runs.source(config, {"figure": "model.lock_time_us"}, "schematic") == "model, fitted to the schematic"


def test_a_layout_netlist_is_extracted_by_magic():
    config = runs.load_config("datasheet.toml", CASES)
    assert runs.source(config, {"figure": "amp.gain_db"}, "layout") == "extracted layout (Magic)"


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        runs.read_table(tmp_path / "table.md")


def test_table_without_its_header_fails(tmp_path):
    lines = (CASES / "datasheet_table.md").read_text().splitlines()
    with pytest.raises(ValueError, match="no table headed"):
        runs.read_table(write(tmp_path / "table.md", "\n".join(lines[2:])))


def test_table_without_rows_fails(tmp_path):
    lines = (CASES / "datasheet_table.md").read_text().splitlines()
    with pytest.raises(ValueError, match="no rows"):
        runs.read_table(write(tmp_path / "table.md", "\n".join(lines[:2])))


@pytest.mark.parametrize("row", [
    "| Lowest frequency | at most 3.12 | 3.05 | GHz | ff | 2.75 | met |",
    "| Lowest frequency | at most 3.12 | 3.O5 | GHz | ff | 2.75 | 3.05 | met |",
    "| Lowest frequency | at most 3.12 | 3.05 | GHz | ff | 2.75 | 3.05 | met: 3.05 |",
    "Lowest frequency, at most 3.12",
])
def test_garbled_table_row_fails(tmp_path, row):
    lines = (CASES / "datasheet_table.md").read_text().splitlines()
    with pytest.raises(ValueError):
        runs.read_table(write(tmp_path / "table.md", "\n".join(lines[:2] + [row])))


@pytest.mark.parametrize("line", ["fmin,tt,abc,GHz,schematic", "fmin,tt,2.9,GHz", "fmin,tt sample x,2.9,GHz,schematic",
                                  "fmin,tt,,GHz,schematic"])
def test_garbled_value_line_fails(tmp_path, line):
    with pytest.raises(ValueError):
        runs.read_values(write(tmp_path / "values.csv", "row,where,value,unit,netlist\n" + line + "\n"))


def test_values_without_their_header_fail(tmp_path):
    with pytest.raises(ValueError, match="header"):
        runs.read_values(write(tmp_path / "values.csv", "fmin,tt,2.9,GHz,schematic\n"))


def test_value_of_an_unknown_row_fails(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text() + "offset,tt,1.0,mV,schematic\n"
    with pytest.raises(ValueError, match="offset"):
        small_rows(text, tmp_path)


def test_measured_row_without_values_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "datasheet_values.csv").read_text().splitlines()
                     if not line.startswith("gain,"))
    with pytest.raises(ValueError, match="no value of row gain"):
        small_rows(text, tmp_path)


def test_report_without_verdict_fails(tmp_path):
    with pytest.raises(ValueError, match="no verdict"):
        runs.read_report(write(tmp_path / "report.json", '{"figures": {}, "checks": {}}'))


def test_pending_line_without_reason_fails(tmp_path):
    with pytest.raises(ValueError, match="without its reason"):
        runs.read_pending(write(tmp_path / "pending", "quad_trim   later work\nmode_3g0\n"))


def test_bench_figures_read_name_equals_number(tmp_path):
    log = write(tmp_path / "command.log", "blocks: step run\npower_mw = 27.872\nlocked = 1\nnote = none\n")
    assert runs.bench_figures(log) == {"power_mw": "27.872", "locked": "1"}


# Ports and registers

def test_ports_split_into_yours_and_the_nets_between_the_parts():
    analog = rtl.spice_ports(ROOT / "analog/pll_analog.sp", "pll_analog")
    logic = rtl.sv_ports(ROOT / "rtl/gayqo_ctrl.sv", "gayqo_ctrl")
    outside, links, own = rtl.connections(analog, logic)
    assert outside == ["ref_in", "clk0", "clk90", "clk180", "clk270", "vdd", "vss"]
    assert links["bank"] == ["bank0", "bank1", "bank2", "bank3"]
    assert links["trim2"] == ["trim2_0", "trim2_1", "trim2_2", "trim2_3"]
    assert logic["ref_clk"] == ("input", 1) and logic["prdata"] == ("output", 16)
    assert "rst_n" in own and "ref_clk" not in own


def test_port_without_a_description_fails():
    logic = rtl.sv_ports(ROOT / "rtl/gayqo_ctrl.sv", "gayqo_ctrl")
    analog = rtl.spice_ports(ROOT / "analog/pll_analog.sp", "pll_analog") + ["vbias"]
    with pytest.raises(ValueError, match="vbias"):
        rtl.connections(analog, logic)


def test_bus_with_a_missing_pin_fails():
    logic = rtl.sv_ports(ROOT / "rtl/gayqo_ctrl.sv", "gayqo_ctrl")
    analog = [port for port in rtl.spice_ports(ROOT / "analog/pll_analog.sp", "pll_analog") if port != "fine3"]
    with pytest.raises(ValueError, match="7 pins of fine"):
        rtl.connections(analog, logic)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no .subckt"):
        rtl.spice_ports(ROOT / "analog/pll_analog.sp", "pll_top")


def test_registers_from_the_rtl():
    registers = {register["name"]: register for register in
                 rtl.registers(ROOT / "rtl/regs.sv", ROOT / "rtl/gayqo_ctrl.sv")}
    assert len(registers) == 19
    ctrl = registers["CTRL"]
    assert ctrl["address"] == 0 and [(field["low"], field["reset"]) for field in ctrl["fields"]] == [
        (0, 1), (1, 0), (2, 1)]
    assert registers["STATUS"]["fields"][4]["high"] == 7 and registers["STATUS"]["fields"][4]["access"] == "read"
    assert [field["reset"] for field in registers["GEAR0"]["fields"]] == [24, 0]
    assert [field["reset"] for field in registers["GEAR3"]["fields"]] == [0, 8]
    assert registers["TRIMS"]["fields"][0]["reset"] == 0x8888
    assert registers["SEARCH"]["fields"][1]["reset"] == 13
    assert registers["COUNT4"]["address"] == 0xF
    assert [(field["low"], field["high"]) for field in registers["COUNT0"]["fields"]] == [(0, 9), (10, 13), (15, 15)]
    assert registers["CODES"]["fields"][0]["access"] == "read, write"
    assert registers["QTRIM"]["address"] == 0x10 and registers["QTRIM"]["fields"][0]["reset"] == 0x8888
    assert [(field["signal"], field["low"], field["high"], field["reset"], field["access"])
            for field in registers["MODE"]["fields"]] == [("mode", 0, 0, 0, "read, write"),
                                                          ("mode_search_code", 8, 15, 137, "read, write")]
    assert registers["MODE_GAIN"]["address"] == 0x12 and registers["MODE_GAIN"]["fields"][0]["reset"] == 493
    assert max(register["address"] for register in registers.values()) == 0x12


def test_register_block_without_its_read_multiplexer_fails(tmp_path):
    text = (ROOT / "rtl/regs.sv").read_text().replace("always_comb", "always_latch")
    with pytest.raises(ValueError, match="no read multiplexer"):
        rtl.registers(write(tmp_path / "regs.sv", text), ROOT / "rtl/gayqo_ctrl.sv")


def test_register_field_without_a_description_fails(tmp_path):
    text = (ROOT / "rtl/regs.sv").read_text().replace("{13'd0, auto_relock, manual, enable}",
                                                       "{12'd0, pready, auto_relock, manual, enable}")
    with pytest.raises(ValueError, match="pready"):
        rtl.registers(write(tmp_path / "regs.sv", text), ROOT / "rtl/gayqo_ctrl.sv")


def test_read_value_of_the_wrong_width_fails(tmp_path):
    text = (ROOT / "rtl/regs.sv").read_text().replace("{13'd0, auto_relock", "{12'd0, auto_relock")
    with pytest.raises(ValueError, match="15 bits"):
        rtl.registers(write(tmp_path / "regs.sv", text), ROOT / "rtl/gayqo_ctrl.sv")


def test_states_from_the_sequencer():
    states = rtl.states(ROOT / "rtl/startup_seq.sv")
    assert states[0] == ("IDLE", 0) and states[-1] == ("MANUAL", 7) and len(states) == 8


# Plots

def plot_root(tmp_path, skip=()):
    for plot in datasheet.PLOTS:
        if plot["file"] not in skip:
            write(tmp_path / plot["file"], "png")
    return tmp_path


def test_missing_plot_fails(tmp_path):
    with pytest.raises(ValueError, match="Lock transient at tt"):
        datasheet.plot_section(plot_root(tmp_path, skip=["doc/lock_transient_tt.png"]))


def test_missing_phase_noise_plot_is_listed_as_not_yet_generated(tmp_path):
    text = datasheet.plot_section(plot_root(tmp_path, skip=["doc/phase_noise_tt.png"]))
    assert "Phase noise by source at tt is not yet generated" in text
    assert "![Tuning curves at tt](tuning_curves_tt.png)" in text


def test_phase_noise_plot_is_shown_once_it_exists(tmp_path):
    text = datasheet.plot_section(plot_root(tmp_path))
    assert "![Phase noise by source at tt](phase_noise_tt.png)" in text
    assert "not yet generated" not in text


# Whole document

def project_copy(tmp_path):
    for folder in ("signoff", "rtl", "analog"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    plot_root(tmp_path, skip=["doc/phase_noise_tt.png"])
    shutil.copytree(CASES / "datasheet_run", tmp_path / "build/signoff")
    return tmp_path


def test_document_from_a_small_run(tmp_path):
    root = project_copy(tmp_path)
    datasheet.build(root)
    text = (root / "doc/datasheet.md").read_text()
    lines = text.splitlines()
    assert lines[0] == "# Gayqo quadrature clock"
    assert "`make datasheet`" in lines[2] and "commit 0123abc" in lines[2] and "verdict OPEN" in lines[2]
    tt = text.split("### tt")[1].split("### ss")[0]
    ss = text.split("### ss")[1].split("### ff")[0]
    assert "| Power of the analog blocks in lock | at most 45 mW | 28.5 | loop, step run | extracted layout |" in tt
    assert "Power of the analog blocks in lock" not in ss
    assert "| 3.9 | div | schematic divider chain |" in ss
    assert "| not measured | model |" in tt
    assert "| 0.4 | core (qvco_core run) | extracted layout (Magic) |" in ss
    assert "| Analog blocks in lock (mW) | 28.5 | 27.1 | not measured |" in text
    assert "| missed | 3.9 at ss |" in text
    assert "met on the schematic" not in text


def test_document_without_a_run_fails(tmp_path):
    root = project_copy(tmp_path)
    shutil.rmtree(root / "build/signoff/qvco_core")
    with pytest.raises(ValueError, match="qvco_core/report.json"):
        datasheet.build(root)


def test_document_without_a_loop_log_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / "build/signoff/gayqo/spec/loop/ss/command.log").unlink()
    with pytest.raises(ValueError, match="loop/ss/command.log"):
        datasheet.build(root)


def test_flow_figures_join_the_power_table(tmp_path):
    root = project_copy(tmp_path)
    write(root / "build/signoff/gayqo/spec/flow/tt/command.log",
          "flow: detailed route\nroute_violations = 0\ncore_area_um2 = 41234.5\npower_mw = 2.1\n")
    datasheet.build(root)
    text = (root / "doc/datasheet.md").read_text()
    assert "| Logic, core_area_um2 | 41234.5 |  |  | flow | routed logic (OpenROAD) |" in text
    assert "| Logic, power_mw | 2.1 |  |  | flow |" in text
    assert "route_violations" not in text.split("## Power and area")[1].split("## Plots")[0]


# Recovery table from the logic bench's log
LOGIC_LOG = CASES / "datasheet_run/gayqo/spec/logic/tt/command.log"


def test_recovery_cases_read_known_figures():
    cases = runs.recovery_cases(LOGIC_LOG)
    assert list(cases) == ["reference phase step +100 ps", "oscillator step +0.3 code", "enable cleared for 2 cycles in lock",
                           "3 fb pulses dropped (cycle slip)"]
    step = cases["reference phase step +100 ps"]
    assert step["tt"] == {"recovery_us": 3.03, "backoffs": 1, "searches": 0, "cal_fail": False,
                          "clock_mhz": (-0.74, 0.35), "bank": (8, 8), "fine_span": 3, "from": "event"}
    assert step["ff"]["backoffs"] == 2 and step["ff"]["recovery_us"] == 3.27
    assert cases["oscillator step +0.3 code"]["tt"]["recovery_us"] == "held"
    assert cases["oscillator step +0.3 code"]["ff"] == {"recovery_us": "not relocked", "backoffs": 0, "searches": 0,
                                                        "cal_fail": True, "clock_mhz": None, "bank": (13, 13),
                                                        "fine_span": 1, "from": "event"}
    assert cases["3 fb pulses dropped (cycle slip)"]["ss"]["bank"] == (3, 3)
    enable = cases["enable cleared for 2 cycles in lock"]["tt"]
    assert enable["searches"] == 1 and enable["from"] == "re-enable" and enable["clock_mhz"] == (-16.77, 150.18)
    assert cases["3 fb pulses dropped (cycle slip)"]["ss"]["recovery_us"] == 18.83


def test_recovery_rows_show_each_corner_and_the_widest_clock():
    rows = datasheet.recovery_rows(runs.recovery_cases(LOGIC_LOG))
    assert rows[0] == ["reference phase step +100 ps", "event", "3.03 µs (1 back-off)", "3.41 µs (1 back-off)",
                       "3.27 µs (2 back-offs)", "kept", "5 codes", "-1.10 to +0.71 MHz"]
    assert rows[1] == ["oscillator step +0.3 code", "event", "held", "held", "not relocked (cal_fail)", "kept", "2 codes",
                       "-0.29 to +0.26 MHz"]
    assert rows[2][1:] == ["re-enable", "17.15 µs (search)", "not run", "not run", "new search", "106 codes",
                           "-16.77 to +150.18 MHz"]


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_recovery_clock_is_the_widest_in_either_order(order):
    figures = {"tt": {"recovery_us": "held", "backoffs": 0, "searches": 0, "cal_fail": False, "clock_mhz": (-0.5, 0.2),
                      "bank": (8, 8), "fine_span": 7, "from": "event"},
               "ss": {"recovery_us": 2.5, "backoffs": 1, "searches": 0, "cal_fail": False, "clock_mhz": (-0.1, 0.9),
                      "bank": (3, 3), "fine_span": 2, "from": "event"}}
    rows = datasheet.recovery_rows({"hit": {corner: figures[corner] for corner in order}})
    assert rows[0][-1] == "-0.50 to +0.90 MHz" and rows[0][-2] == "7 codes"


@pytest.mark.parametrize("line", [
    "logic_tb: tt hit: locked wobbled; 1 back-off, no loss, no search, cal_fail 0; bank 8 kept; fine 1 to 2, integral 1 to 2; clock -0.1 to +0.1 MHz from 32 x ref",
    "logic_tb: tt hit: locked held; one back-off, no loss, no search, cal_fail 0; bank 8 kept; fine 1 to 2, integral 1 to 2; clock -0.1 to +0.1 MHz from 32 x ref",
    "logic_tb: tt hit: locked held; 1 back-off, no loss, no search, cal_fail 0; bank 8 kept; fine 1 to 2, integral 1 to 2; frequency -0.1 to +0.1 MHz",
    "logic_tb: tt hit: locked held; 1 back-off, no loss, no search, cal_fail 0",
    "logic_tb: tt hit: locked held; 1 back-off, no loss, no search, cal_fail 0; band 8 kept; fine 1 to 2, integral 1 to 2; clock -0.1 to +0.1 MHz from 32 x ref",
    "logic_tb: tt hit: locked held; 1 back-off, no loss, no search, cal_fail 0; bank 8 kept; fine 1 to two, integral 1 to 2; clock -0.1 to +0.1 MHz from 32 x ref",
])
def test_garbled_event_line_fails(tmp_path, line):
    with pytest.raises(ValueError, match="event line"):
        runs.recovery_cases(write(tmp_path / "command.log", line + "\n"))


def test_event_reported_twice_at_a_corner_fails(tmp_path):
    line = LOGIC_LOG.read_text().splitlines()[2]
    with pytest.raises(ValueError, match="reported twice"):
        runs.recovery_cases(write(tmp_path / "command.log", line + "\n" + line + "\n"))


def test_log_without_event_cases_fails(tmp_path):
    with pytest.raises(ValueError, match="no event case"):
        runs.recovery_cases(write(tmp_path / "command.log", "cases_run = 0\n"))


def test_document_without_a_logic_log_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / "build/signoff/gayqo/spec/logic/tt/command.log").unlink()
    with pytest.raises(ValueError, match="logic/tt/command.log"):
        datasheet.build(root)


def test_document_holds_the_recovery_table(tmp_path):
    root = project_copy(tmp_path)
    datasheet.build(root)
    text = (root / "doc/datasheet.md").read_text()
    section = text.split("## Recovery from events")[1].split("## Registers")[0]
    assert "| reference phase step +100 ps | event | 3.03 µs (1 back-off) | 3.41 µs (1 back-off) |" in section


# Jitter over seeds from the model bench's log
MODEL_LOGS = CASES / "datasheet_run/gayqo/spec/model"


def test_jitter_seeds_read_known_figures():
    found = runs.jitter_seeds(MODEL_LOGS / "tt/command.log")
    assert found["budget"] == {"held": 8, "seeds": 8, "spread_ps": (0.5904, 0.6055), "worst_ps": 0.6055}
    assert found["2x"] == {"held": 8, "seeds": 8, "spread_ps": (0.9354, 1.0005), "worst_ps": 1.0005}
    assert found["limit_cycle_ps"] == 0.3517


def test_jitter_seeds_give_no_worst_where_a_seed_lost_lock():
    found = runs.jitter_seeds(MODEL_LOGS / "ff/command.log")
    assert found["2x"] == {"held": 7, "seeds": 8, "spread_ps": (0.701, 0.747), "worst_ps": None}
    assert found["budget"]["worst_ps"] == 0.536


def test_jitter_table_in_the_document(tmp_path):
    root = project_copy(tmp_path)
    datasheet.build(root)
    section = (root / "doc/datasheet.md").read_text().split("## Integrated jitter over seeds")[1].split("## Power")[0]
    assert "| ss | 8 of 8 | 0.3601 to 0.3702 | 0.3702 | 8 of 8 | 0.4750 to 0.4880 | 0.4880 | 0.2100 |" in section
    assert "| ff | 8 of 8 | 0.5200 to 0.5360 | 0.5360 | 7 of 8 | 0.7010 to 0.7470 | no figure (lock lost) | 0.3000 |" in section
    assert "model, fitted to the extracted layout" in section


@pytest.mark.parametrize("old, new, message", [
    ("0.5904 to 0.6055 ps rms", "0.5904 to 0.6055 ps", "garbled"),
    ("0.5904 to 0.6055 ps rms", "0.6055 to 0.5904 ps rms", "out of order"),
    ("over the 8 of 8 seeds that held lock\njitter_rms_ps", "over the 9 of 8 seeds that held lock\njitter_rms_ps",
     "out of order"),
    ("jitter_rms_ps = 0.6055", "jitter_rms_ps = 0.5904", "not the worst"),
    ("hold_seeds = 8\n", "", "no hold_seeds"),
    ("hold_2x_seeds = 8", "hold_2x_seeds = 7", "without its spread line"),
])
def test_garbled_jitter_log_fails(tmp_path, old, new, message):
    text = (MODEL_LOGS / "tt/command.log").read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        runs.jitter_seeds(write(tmp_path / "command.log", text.replace(old, new, 1)))


def test_document_without_a_model_log_fails(tmp_path):
    root = project_copy(tmp_path)
    (root / "build/signoff/gayqo/spec/model/ss/command.log").unlink()
    with pytest.raises(ValueError, match="model/ss/command.log"):
        datasheet.build(root)


SPEC = CASES / "datasheet_run/gayqo/spec"


def test_bench_runs_name_the_nominal_run_and_each_sample():
    found = runs.bench_runs(SPEC, "quad", "tt")
    assert sorted(found, key=str) == [1, 2, "nominal"]
    assert found[2].parent.name == "tt_sample_2"
    assert list(runs.bench_runs(SPEC, "duty", "ss")) == [1, 2]


def test_bench_runs_without_a_run_at_the_corner_fail(tmp_path):
    write(tmp_path / "carry/tt/command.log", "carry_hit_ps = 0.1\n")
    with pytest.raises(ValueError, match="carry/ss/command.log"):
        runs.bench_runs(tmp_path, "carry", "ss")
    with pytest.raises(ValueError, match="no runs of bench quad"):
        runs.bench_runs(tmp_path, "quad", "tt")


def test_carry_hits_read_every_step_with_its_sign():
    found = runs.carry_hits(SPEC / "carry/ss/command.log")
    assert found["steps"] == {(127, 128): -0.322, (128, 127): 0.422, (121, 129): 0.222}
    assert found["worst_ps"] == 0.422


@pytest.mark.parametrize("worst", ["0.211", "0.844", "-0.422"])
def test_carry_worst_that_is_not_the_largest_hit_fails(tmp_path, worst):
    write(tmp_path / "command.log", "carry_127_128_hit_ps = -0.422\ncarry_128_127_hit_ps = 0.211\n"
                                    f"carry_hit_ps = {worst}\n")
    with pytest.raises(ValueError, match="not the largest step hit"):
        runs.carry_hits(tmp_path / "command.log")


@pytest.mark.parametrize("text, message", [("carry_hit_ps = 0.4\n", "no carry step"),
                                           ("carry_127_128_hit_ps = nan\ncarry_hit_ps = 0.4\n", "not finite"),
                                           ("carry_127_128_hit_ps = 0.4\n", "no carry_hit_ps")])
def test_garbled_carry_log_fails(tmp_path, text, message):
    write(tmp_path / "command.log", text)
    with pytest.raises(ValueError, match=message):
        runs.carry_hits(tmp_path / "command.log")


@pytest.mark.parametrize("natural, carry", [(1.5, 3.25), (3.25, 1.5)])
def test_dj_runs_take_the_worse_run_in_either_order(tmp_path, natural, carry):
    text = (f"dj_natural_pp_ps = {natural}\ndj_carry_pp_ps = {carry}\nlock_code = 188.8\ncarry_lock_code = 127.5\n"
            "carry_ref_mhz = 99.88\n")
    write(tmp_path / "good.log", text + "dj_pp_ps = 3.25\n")
    assert runs.dj_runs(tmp_path / "good.log")["dj_pp_ps"] == 3.25
    write(tmp_path / "bad.log", text + "dj_pp_ps = 1.5\n")
    with pytest.raises(ValueError, match="not the worse DJ run"):
        runs.dj_runs(tmp_path / "bad.log")


def test_dj_runs_without_the_carry_run_fail(tmp_path):
    write(tmp_path / "command.log", "dj_pp_ps = 1.2\ndj_natural_pp_ps = 1.2\nlock_code = 188.8\n")
    with pytest.raises(ValueError, match="no dj_carry_pp_ps"):
        runs.dj_runs(tmp_path / "command.log")


def test_quad_trimmed_reads_both_errors_and_the_codes():
    found = runs.quad_trimmed(SPEC / "quad/ff/command.log")
    assert found == {"quad_error_untrimmed_deg": 0.333, "quad_error_deg": 0.35, "trims": [8, 9, 7, 13]}


def test_quad_trim_code_out_of_range_fails(tmp_path):
    text = (SPEC / "quad/tt/command.log").read_text().replace("trim3 = 11", "trim3 = 16")
    write(tmp_path / "command.log", text)
    with pytest.raises(ValueError, match="outside 0 to 15"):
        runs.quad_trimmed(tmp_path / "command.log")


def test_duty_hold_reads_both_ends_and_refuses_a_reversed_range(tmp_path):
    found = runs.duty_hold(SPEC / "duty/tt_sample_2/command.log")
    assert found == {"trimmed": (49.71, 50.21), "cold": (49.31, 50.91), "hot": (48.21, 49.51)}
    text = (SPEC / "duty/tt_sample_2/command.log").read_text().replace("hot_min_pct = 48.21", "hot_min_pct = 49.81")
    write(tmp_path / "command.log", text)
    with pytest.raises(ValueError, match="hot duty range"):
        runs.duty_hold(tmp_path / "command.log")
    write(tmp_path / "short.log", "duty_min_pct = 49.7\nduty_max_pct = 50.2\n")
    with pytest.raises(ValueError, match="no duty_hold_cold_min_pct"):
        runs.duty_hold(tmp_path / "short.log")


@pytest.mark.parametrize("order", [[(49.0, 50.5), (48.2, 49.9)], [(48.2, 49.9), (49.0, 50.5)]])
def test_widest_range_in_either_order(order):
    assert runs.widest(order) == (48.2, 50.5)


def test_document_holds_the_trim_and_carry_tables(tmp_path):
    root = project_copy(tmp_path)
    datasheet.build(root)
    text = (root / "doc/datasheet.md").read_text()
    trim = text.split("## Duty trim and quadrature")[1].split("## ")[0]
    assert "| Quadrature error at the duty-trimmed codes (deg) | 0.150 | 0.250 | 0.350 |" in trim
    assert "| Quadrature error at the duty-trimmed codes, mismatch samples (deg) | 0.640 to 1.250 (2 samples) |" \
           " not run | not run |" in trim
    assert "| Trim codes, clk0 to clk270 | 8 9 7 11 | 8 9 7 12 | 8 9 7 13 |" in trim
    assert "| Duty after a trim at 27 C and 1.8 V, read at 125 C and 1.71 V (%) | 48.21 to 49.91 |" in trim
    carry = text.split("## Fine DAC carries and deterministic jitter")[1].split("## ")[0]
    assert "| Phase hit, code 127 to 128 (ps) | -0.311 | -0.322 | -0.333 |" in carry
    assert "| DJ at the major carry (ps pp) | 2.111 | 2.222 | 2.333 |" in carry
    assert "| Reference of that run (MHz) | 99.8100 | 99.8200 | 99.8300 |" in carry


def test_document_without_a_carry_run_fails(tmp_path):
    root = project_copy(tmp_path)
    shutil.rmtree(root / "build/signoff/gayqo/spec/carry/ff")
    with pytest.raises(ValueError, match="carry/ff/command.log"):
        datasheet.build(root)
