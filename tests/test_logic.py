import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

from rimtrip import cosim

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "logic"
TESTBENCH = ROOT / "tests" / "logic" / "tb_rimtrip_logic.sv"
SMOKE_DECK = ROOT / "tests" / "logic" / "cosim_smoke.sp"
DOC = ROOT / "doc" / "logic.md"
# the kit's cells are black boxes to Yosys, read from their typical Liberty
LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SYNTH = ("read_liberty -lib {liberty}; read_slang rtl/rimtrip_*.sv --top rimtrip_logic; "
         "synth -top rimtrip_logic; stat")
PERIOD = 5e-9


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, timeout, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=timeout, **options)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{Path(command[0]).name} timed out after {timeout} s")


def build_folder(name):
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# unit testbench

def test_testbench_passes():
    folder = build_folder("testbench")
    image = folder / "tb_rimtrip_logic.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-s", "tb_rimtrip_logic", "-o", str(image),
                    str(TESTBENCH), *map(str, cosim.logic_sources())], timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    result = run([tool("vvp"), "-n", str(image)], timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    failures = [line for line in result.stdout.splitlines() if "FAIL" in line]
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert len(summary) == 1, f"no single summary line:\n{result.stdout[-2000:]}"
    passed, failed = map(int, summary[0])
    assert failed == 0 and not failures, "\n".join(failures)
    assert passed >= 250, f"only {passed} checks ran"


# clock gating

def test_logic_sources_hold_the_kit_cells():
    sources = cosim.logic_sources()
    assert [path.name for path in sources[:4]] == ["rimtrip_logic.sv", "rimtrip_encoder.sv",
                                                   "rimtrip_sequencer.sv", "rimtrip_histogram.sv"]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    assert sources[4:] == [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    assert all(path.is_file() for path in sources)


def test_logic_sources_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        cosim.logic_sources()


def test_logic_sources_with_a_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="cell models missing"):
        cosim.logic_sources()


GATING_BENCH = """\
`timescale 1ns/1ps
module gating_check;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [30:0] d = '0;
  logic [5:0]  hist_addr = 6'd0;
  wire  [4:0]  code, pairs;
  wire  [15:0] hist_data;
  wire  [3:0]  ramp_trim;
  wire         busy, truncated, sel_ramp, ramp_on, ramp_reset, ramp_step, ramp_fast;
  int          edges = 0;
  int          sequencer_edges = 0;
  int          errors = 0;
  int          seed = 7;
  int          counted;

  rimtrip_logic dut (.clk(clk), .rst_n(rst_n), .d(d), .start(start), .fast(1'b1),
    .single(1'b1), .ramps(2'd0), .trim(4'd0), .hist_addr(hist_addr), .code(code),
    .busy(busy), .pairs(pairs), .truncated(truncated), .hist_data(hist_data),
    .sel_ramp(sel_ramp), .ramp_on(ramp_on), .ramp_reset(ramp_reset), .ramp_step(ramp_step),
    .ramp_fast(ramp_fast), .ramp_trim(ramp_trim));

  always #2.5 clk = !clk;
  always @(posedge dut.histogram.counts_clk) if (rst_n) edges++;
  always @(posedge dut.sequencer.sequencer_clk) if (rst_n) sequencer_edges++;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL at %.1f ns: %s", $realtime, message);
    end
  endtask

  task automatic convert(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #0.5 d = (31'(1) << ($urandom(seed) % 32)) - 31'(1);
    end
    @(posedge clk);
    #0.5 d = '0;
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    @(negedge clk);
    check(!$isunknown(dut.histogram.counts_clk), "histogram clock unknown after reset");
    check(!$isunknown(dut.sequencer.sequencer_clk), "sequencer clock unknown after reset");

    convert(200);
    check(edges == 0, $sformatf("%0d histogram clock edges while converting", edges));
    check(sequencer_edges == 0, $sformatf("%0d sequencer clock edges while converting", sequencer_edges));

    // one pair on code 0: the clearing edge and eight window samples a ramp
    @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    wait (!busy);
    check(edges == 17, $sformatf("%0d histogram clock edges in a pair on code 0", edges));

    // the sequencer runs from the start edge to the end edge of the shifted ramp
    check(sequencer_edges == 101, $sformatf("%0d sequencer clock edges in a pair", sequencer_edges));
    #1 check(hist_data == 16'd8, $sformatf("plain bin 0 holds %0d", hist_data));

    counted = sequencer_edges;
    convert(200);
    check(edges == 17, $sformatf("%0d histogram clock edges after the pair", edges));
    check(sequencer_edges == counted, $sformatf("%0d sequencer clock edges after the pair",
                                                sequencer_edges - counted));
    check(hist_data == 16'd8, $sformatf("plain bin 0 holds %0d after converting", hist_data));

    // the reset clears the counts with the clock gated
    counted = edges;
    @(posedge clk);
    #1 rst_n = 1'b0;
    #1 check(hist_data == 16'd0, $sformatf("plain bin 0 holds %0d in reset", hist_data));
    check(edges == counted, "histogram clock ran in reset");

    $display("%0d gating errors", errors);
    $finish;
  end
endmodule
"""


def test_clock_gating():
    folder = build_folder("gating")
    bench = folder / "gating_check.sv"
    bench.write_text(GATING_BENCH)
    image = folder / "gating_check.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-s", "gating_check", "-o", str(image),
                    str(bench), *map(str, cosim.logic_sources())], timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = run([tool("vvp"), "-n", str(image)], timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^0 gating errors$", result.stdout, re.M), result.stdout[-3000:]


# synthesis

def test_yosys_synthesis():
    liberty = Path(os.path.expandvars(LIBERTY))
    if not liberty.is_file():
        pytest.fail(f"kit Liberty missing: {liberty}")
    environment = dict(os.environ, TMPDIR="/tmp")
    result = run([tool("yosys"), "-p", SYNTH.format(liberty=liberty)], timeout=600, cwd=ROOT,
                 env=environment)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    log = result.stdout
    cells = re.findall(r"^\s+(\d+) cells$", log, re.M)
    assert cells, "no cell count in the stat report"
    assert int(cells[-1]) > 1000
    assert not re.search(r"\$_DLATCH|\$dlatch", log), "latch in the synthesised logic"
    assert "Found and reported 0 problems" in log

    # the histogram's and the sequencer's clock gates stay kit cells
    gates = re.findall(r"^\s+(\d+)\s+sg13g2_lgcp_1$", log, re.M)
    assert gates and int(gates[-1]) == 2, "not two sg13g2_lgcp_1 in the synthesised logic"


# cosim wrapper build and bit order

def test_compile_wrapper(tmp_path):
    image = cosim.compile_wrapper(tmp_path / "build")
    assert image == tmp_path / "build" / "rimtrip_cosim.vvp"
    assert image.is_file() and image.stat().st_size > 0


def test_compile_wrapper_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="not installed"):
        cosim.compile_wrapper(tmp_path / "build")


def test_compile_wrapper_broken_source(tmp_path):
    tool("iverilog")
    rtl = tmp_path / "rtl"
    shutil.copytree(RTL, rtl)
    wrapper = rtl / "rimtrip_cosim.sv"
    wrapper.write_text(wrapper.read_text().replace("endmodule", "", 1))
    stale = tmp_path / "build" / "rimtrip_cosim.vvp"
    stale.parent.mkdir()
    stale.write_text("stale")
    with pytest.raises(RuntimeError, match="iverilog failed"):
        cosim.compile_wrapper(tmp_path / "build", rtl=rtl)
    assert not stale.exists()


def test_vector_constants():
    assert len(cosim.INPUTS) == len(set(cosim.INPUTS)) == cosim.IN_WIDTH
    assert len(cosim.OUTPUTS) == len(set(cosim.OUTPUTS)) == cosim.OUT_WIDTH
    assert sum(width for _, width in cosim.INPUT_PORTS) == cosim.IN_WIDTH
    assert sum(width for _, width in cosim.OUTPUT_PORTS) == cosim.OUT_WIDTH
    assert all(width <= 32 for _, width in cosim.INPUT_PORTS + cosim.OUTPUT_PORTS)
    assert cosim.INPUTS[cosim.IN_D[30]] == "d[30]"
    assert cosim.OUTPUTS[cosim.OUT_HIST_DATA[0]] == "hist_data[0]"

    # control holds bits 0 to 16, with ramps last
    assert cosim.IN_RAMPS == (15, 16)
    assert cosim.INPUTS[15:17] == ("ramps[0]", "ramps[1]")
    assert cosim.IN_D == tuple(range(17, 48)) and cosim.IN_WIDTH == 48
    assert cosim.INPUT_PORTS == (("control", 17), ("comparators", 31))


def test_constants_cover_the_ports():
    declared = re.findall(r"^\s*(?:input|output)\s+wire\s+\[(\d+):(\d+)\]\s+(\w+)",
                          (RTL / "rimtrip_cosim.sv").read_text(), re.M)
    assert all(first == "0" for first, _, _ in declared), "wrapper ranges must ascend from 0"
    wrapper = tuple((name, int(last) + 1) for _, last, name in declared)
    assert wrapper == cosim.INPUT_PORTS + cosim.OUTPUT_PORTS

    # every core port is in a list, with every bit
    core = {}
    for direction, high, name in re.findall(
            r"^\s*(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)",
            (RTL / "rimtrip_logic.sv").read_text(), re.M):
        core.setdefault(direction, {})[name] = int(high or 0) + 1
    for direction, names in (("input", cosim.INPUTS), ("output", cosim.OUTPUTS)):
        listed = {}
        for name in names:
            base = split_name(name)[0]
            listed[base] = listed.get(base, 0) + 1
        assert listed == core[direction], direction


def doc_table(heading):
    text = DOC.read_text()
    section = text.split(heading, 1)[1].split("\n\n", 2)[1]
    names = {}
    for line in section.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        single = re.fullmatch(r"\d+", cells[0])
        span = re.fullmatch(r"(\d+) to (\d+)", cells[0])
        if single:
            names[int(cells[0])] = cells[1]
        elif span:
            low, high = map(int, span.groups())
            first = re.fullmatch(r"(\w+)\[(\d+)\] to \1\[(\d+)\]", cells[1])
            assert first, f"unparsed signal range {cells[1]!r}"
            name, bit_low, bit_high = first.group(1), int(first.group(2)), int(first.group(3))
            assert high - low == bit_high - bit_low, line
            for offset in range(high - low + 1):
                names[low + offset] = f"{name}[{bit_low + offset}]"
        else:
            pytest.fail(f"unparsed row {line!r} under {heading!r}")
    return tuple(names[index] for index in range(len(names)))


def test_doc_tables_match_constants():
    assert doc_table("Input list:") == cosim.INPUTS
    assert doc_table("Output list:") == cosim.OUTPUTS


def split_name(name):
    match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", name)
    return match.group(1), None if match.group(2) is None else int(match.group(2))


def order_testbench():
    # one-hot walks through the wrapper, driven and read by the flat bit index
    lines = ["`timescale 1ns/1ps", "module order_check;",
             f"  logic [0:{cosim.IN_WIDTH - 1}] vin;",
             f"  wire [0:{cosim.OUT_WIDTH - 1}] vout;", "  int errors = 0;"]
    connections, position = [], 0
    for port, width in cosim.INPUT_PORTS:
        connections.append(f".{port}(vin[{position}:{position + width - 1}])")
        position += width
    position = 0
    for port, width in cosim.OUTPUT_PORTS:
        connections.append(f".{port}(vout[{position}:{position + width - 1}])")
        position += width
    lines.append(f"  rimtrip_cosim dut ({', '.join(connections)});")

    inputs = sorted({split_name(name)[0] for name in cosim.INPUTS})
    widths = {}
    for name in cosim.OUTPUTS:
        base, bit = split_name(name)
        widths[base] = max(widths.get(base, 1), 0 if bit is None else bit + 1)
    # $countones of Icarus miscounts words wider than 32 bits, so each signal is counted alone
    ones = " + ".join(f"$countones(dut.core.{name})" for name in inputs)

    lines.append("  initial begin")
    for index, name in enumerate(cosim.INPUTS):
        lines += [f"    vin = '0; vin[{index}] = 1'b1; #1;",
                  f"    if (dut.core.{name} !== 1'b1 || {ones} != 1) begin",
                  f"      errors++; $display(\"input bit {index} does not reach {name}\");",
                  "    end"]
    for index, name in enumerate(cosim.OUTPUTS):
        base, bit = split_name(name)
        for signal, width in widths.items():
            value = 0 if signal != base else 1 << (bit or 0)
            lines.append(f"    force dut.core.{signal} = {width}'d{value};")
        lines += ["    #1;",
                  f"    if (vout !== {cosim.OUT_WIDTH}'d{1 << (cosim.OUT_WIDTH - 1 - index)}) begin",
                  f"      errors++; $display(\"{name} does not reach output bit {index}: %b\", vout);",
                  "    end"]
    lines += ["    $display(\"%0d order errors\", errors);", "    $finish;", "  end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def test_wrapper_bit_order():
    folder = build_folder("order")
    bench = folder / "order_check.sv"
    bench.write_text(order_testbench())
    image = folder / "order_check.vvp"
    sources = [RTL / "rimtrip_cosim.sv", *cosim.logic_sources()]
    compiled = run([tool("iverilog"), "-g2012", "-s", "order_check", "-o", str(image),
                    *map(str, sources), str(bench)], timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = run([tool("vvp"), "-n", str(image)], timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^0 order errors$", result.stdout, re.M), result.stdout[-3000:]


# d_cosim smoke run

def measurements(log):
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.M):
        values[name] = float(value)
    return values


def test_cosim_smoke():
    folder = build_folder("cosim")
    cosim.compile_wrapper(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = run([tool("ngspice"), "-b", str(SMOKE_DECK)], timeout=120, cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert not re.search(r"^(Error|ERROR)\b|failed|abort", log, re.M), log[-3000:]
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert cpu < 30.0, f"smoke run took {cpu:.1f} CPU seconds"

    values = measurements(log)
    names = ("reset_idle", "release_plain", "end_plain", "release_shifted", "step_shifted",
             "busy_rise", "busy_fall", "ramp_on_end", "code_top", "code_none", "hist_bit0",
             "hist_bit3")
    missing = [name for name in names if name not in values]
    assert not missing, f"measurements missing: {missing}\n{log[-3000:]}"

    # start is high at the clock edge of 35 ns only; bridges and d_cosim add 0.15 ns
    start_edge = 35e-9
    assert values["reset_idle"] == pytest.approx(1.2, abs=0.01)
    assert values["busy_rise"] == pytest.approx(start_edge, abs=0.3e-9)

    def cycles(later, earlier):
        return (values[later] - values[earlier]) / PERIOD

    # every comparator low, so the window holds samples 8 to 15, all code 0
    assert cycles("release_plain", "busy_rise") == pytest.approx(32, abs=0.02)
    assert cycles("end_plain", "release_plain") == pytest.approx(18, abs=0.02)
    assert cycles("release_shifted", "end_plain") == pytest.approx(32, abs=0.02)
    assert cycles("step_shifted", "release_shifted") == pytest.approx(2, abs=0.02)
    assert cycles("busy_fall", "release_shifted") == pytest.approx(18, abs=0.02)
    assert values["ramp_on_end"] == pytest.approx(0.0, abs=0.01)

    # d[30] alone gives code 1, and bin 0 of the plain histogram ends at 8
    assert values["code_top"] == pytest.approx(1.2, abs=0.01)
    assert values["code_none"] == pytest.approx(0.0, abs=0.01)
    assert values["hist_bit0"] == pytest.approx(0.0, abs=0.01)
    assert values["hist_bit3"] == pytest.approx(1.2, abs=0.01)
