"""keesar_sar in Icarus around EN and RST_N, with an ideal comparator."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 62.5
FIRST_EDGE = 10.0
RESET_RELEASE = 40.0
# VBP took up to 170 ns to return after the bias was switched off at tt
BIAS_RECOVERY = 170.0
LEVELS = [94.5, -288.5, 479.5, -0.5, 0.5, -479.5, 10.5, -94.5]

BENCH = """
`timescale 1ns / 1ps

module bench;
    localparam real PERIOD = 62.5;
    localparam real FIRST_EDGE = 10.0;
    localparam real RESET_RELEASE = 40.0;
    localparam real BIAS_RECOVERY = 170.0;
    localparam integer LEVEL_COUNT = @COUNT@;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b1;
    logic       DEC = 1'b0;
    logic [3:0] TRIMP = 4'd0;
    logic [3:0] TRIMN = 4'd0;
    logic       BIASEN, SAMP, SAMPE, STROBE, SIGN, DONE;
    logic [8:0] UPP, DNP, UPN, DNN, MAG;
    logic [3:0] TUPP, TDNP, TUPN, TDNN;

    keesar_sar dut (.*);

    real    levels [0:LEVEL_COUNT-1];
    real    held = 0.0;
    real    biasen_rise = 0.0;
    real    en_low = -1.0, en_high = -1.0, rst_low = -1.0, rst_high = -1.0, stop = 4000.0;
    integer samples = 0;
    logic   sign_before;
    logic [8:0] mag_before;

    // Shift of the differential top-plate voltage in LSB. Per side C8 ... C1 weigh 128 ... 1 LSB
    // and C0 1 LSB. A plate at VREF adds and one at VSS takes away, and the N side counts against P.
    function automatic real plates();
        real total, weight;
        total = 0.0;
        for (int k = 0; k < 9; k++) begin
            weight = (k == 0) ? 1.0 : 2.0 ** (k - 1);
            total = total + weight * ((UPP[k] ? 1.0 : 0.0) - (DNP[k] ? 1.0 : 0.0)
                                      - (UPN[k] ? 1.0 : 0.0) + (DNN[k] ? 1.0 : 0.0));
        end
        return total;
    endfunction

    initial begin
@LEVELS@
        if ($value$plusargs("en_low=%f", en_low)) ;
        if ($value$plusargs("en_high=%f", en_high)) ;
        if ($value$plusargs("rst_low=%f", rst_low)) ;
        if ($value$plusargs("rst_high=%f", rst_high)) ;
        if ($value$plusargs("stop=%f", stop)) ;
        fork
            begin
                #0.5 RST_N = 1'b0;
                #(RESET_RELEASE - 0.5) RST_N = 1'b1;
            end
            if (en_low >= 0.0) begin
                #(en_low) EN = 1'b0;
                #(en_high - en_low) EN = 1'b1;
            end
            if (rst_low >= 0.0) begin
                #(rst_low) RST_N = 1'b0;
                #(rst_high - rst_low) RST_N = 1'b1;
            end
        join_none
        #(stop) $finish;
    end

    initial begin
        #(FIRST_EDGE);
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ideal comparator, decided on the strobe
    always @(negedge SAMPE) begin
        held = levels[samples % LEVEL_COUNT];
        $display("SAMPLE %0d %0.3f", samples, $realtime);
        samples = samples + 1;
    end

    always @(posedge STROBE) begin
        if (!BIASEN || $realtime - biasen_rise < BIAS_RECOVERY)
            $display("EARLY %0.3f", $realtime);
        DEC <= plates() - held > 0.0;
    end

    // events
    always @(posedge SAMP) $display("START %0.3f", $realtime);
    always @(posedge DONE) $display("DONE 1 %0.3f", $realtime);
    always @(negedge DONE) $display("DONE 0 %0.3f", $realtime);
    always @(posedge CLK) if (DONE) $display("READ %0d %0d %0d %0.3f", samples - 1, SIGN, MAG, $realtime);

    always @(posedge BIASEN) begin
        biasen_rise = $realtime;
        $display("BIASEN 1 %0.3f", $realtime);
    end
    always @(negedge BIASEN) $display("BIASEN 0 %0.3f", $realtime);

    initial begin
        #(RESET_RELEASE / 2);
        $display("RESET %0d %0d %0d %0d %0d %0d %0d %0d", BIASEN, SAMP, SAMPE, STROBE,
                 |{UPP, DNP, UPN, DNN, TUPP, TDNP, TUPN, TDNN}, DONE, SIGN, MAG);
    end

    // state just after EN or RST_N falls
    always @(negedge EN or negedge RST_N) begin
        sign_before = SIGN;
        mag_before = MAG;
        #0.01;
        $display("CLEAR %0d %0d %0d %0d %0d %0d %0d %0.3f", BIASEN, SAMP, SAMPE, STROBE,
                 |{UPP, DNP, UPN, DNN, TUPP, TDNP, TUPN, TDNN}, DONE,
                 SIGN == sign_before && MAG == mag_before, $realtime);
    end

    // Nothing moves while the sequencer is disabled. The check waits 5 ps because the clear
    // reaches the registers one at a time within its time step.
    always @(UPP or DNP or UPN or DNN or TUPP or TDNP or TUPN or TDNN or SAMP or STROBE or DONE) begin
        #0.005;
        if (!BIASEN && |{UPP, DNP, UPN, DNN, TUPP, TDNP, TUPN, TDNN, SAMP, STROBE, DONE})
            $display("ACTIVE %0.3f", $realtime);
    end
    always @(SIGN or MAG)
        if (RST_N && !BIASEN)
            $display("MOVED %0.3f", $realtime);
endmodule
"""


def level(text):
    """A printed bit or word; unknown reads as -1."""
    return int(text) if text.isdigit() else -1


def expected(x):
    return (1 if x < 0 else 0), min(511, math.floor(abs(x)))


def edges_after(time, count):
    """The first `count` rising CLK edges strictly after `time`."""
    first = math.floor((time - FIRST_EDGE) / PERIOD) + 1
    return [FIRST_EDGE + (first + k) * PERIOD for k in range(count)]


class Trace:
    def __init__(self, text):
        self.starts, self.samples, self.reads, self.clears = [], {}, [], []
        self.done, self.biasen, self.early, self.active, self.moved = [], [], [], [], []
        self.reset = None
        for line in text.splitlines():
            fields = line.split()
            if not fields:
                continue
            kind, rest = fields[0], fields[1:]
            if kind == "START":
                self.starts.append(float(rest[0]))
            elif kind == "SAMPLE":
                self.samples[level(rest[0])] = float(rest[1])
            elif kind == "READ":
                self.reads.append((level(rest[0]), level(rest[1]), level(rest[2]), float(rest[3])))
            elif kind == "CLEAR":
                self.clears.append([level(value) for value in rest[:7]] + [float(rest[7])])
            elif kind == "RESET":
                self.reset = [level(value) for value in rest]
            elif kind == "DONE":
                self.done.append((level(rest[0]), float(rest[1])))
            elif kind == "BIASEN":
                self.biasen.append((level(rest[0]), float(rest[1])))
            elif kind == "EARLY":
                self.early.append(float(rest[0]))
            elif kind == "ACTIVE":
                self.active.append(float(rest[0]))
            elif kind == "MOVED":
                self.moved.append(float(rest[0]))

    def done_pulses(self):
        """(rise, fall) of each DONE pulse; the first clock edge takes DONE from unknown to 0."""
        rises = [time for value, time in self.done if value == 1]
        falls = [time for value, time in self.done if value == 0 and rises and time > rises[0]]
        return list(zip(rises, falls))


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the SAR logic cannot be simulated")
    folder = tmp_path_factory.mktemp("sar_enable")
    levels = "\n".join(f"        levels[{index}] = {value};" for index, value in enumerate(LEVELS))
    (folder / "bench.sv").write_text(BENCH.replace("@COUNT@", str(len(LEVELS))).replace("@LEVELS@", levels))
    built = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(folder / "bench.sv"),
                            str(ROOT / "rtl" / "keesar_sar.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr

    def run(**arguments):
        plusargs = [f"+{name}={value}" for name, value in arguments.items()]
        done = subprocess.run(["vvp", "-n", str(folder / "bench.vvp"), *plusargs],
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        return Trace(done.stdout)

    return run


def check_codes(trace):
    """Every code read with DONE is the ideal one for its sample, and no sample is read twice."""
    indices = [index for index, _, _, _ in trace.reads]
    assert len(indices) == len(set(indices))
    for index, sign, mag, _ in trace.reads:
        assert (sign, mag) == expected(LEVELS[index % len(LEVELS)]), f"sample {index}"
    assert trace.early == []
    assert trace.active == []
    assert trace.moved == []


def check_restart(trace, release, conversions=2):
    """After EN or RST_N returns at `release`: BIASEN on the 2nd edge, cycle 0 on the 4th."""
    edges = edges_after(release, 4)
    assert (1, edges[1]) in trace.biasen
    later = [start for start in trace.starts if start > release]
    assert later[:conversions] == [edges[3] + 16 * PERIOD * k for k in range(conversions)]
    read_times = [time for _, _, _, time in trace.reads if time > release]
    assert read_times[:conversions] == [start + 14 * PERIOD for start in later[:conversions]]


def test_reset_then_free_running(simulate):
    trace = simulate(stop=4000)
    check_codes(trace)
    assert trace.reset == [0, 0, 1, 0, 0, 0, 0, 0]
    check_restart(trace, RESET_RELEASE, conversions=3)
    assert trace.starts[0] == pytest.approx(260.0)
    assert [index for index, _, _, _ in trace.reads] == [0, 1, 2]
    assert all(fall - rise == pytest.approx(PERIOD) for rise, fall in trace.done_pulses())


def test_short_en_pulse_mid_conversion(simulate):
    # conversion 0 runs from 260 ns; 650 to 670 ns lies between edges 10 and 11 (cycle 6)
    trace = simulate(en_low=650, en_high=670, stop=2800)
    check_codes(trace)

    biasen, samp, sampe, strobe, plates, done, held, when = trace.clears[-1]
    assert when == pytest.approx(650.01)
    assert (biasen, samp, sampe, strobe, plates, done, held) == (0, 0, 1, 0, 0, 0, 1)

    # the dropped conversion gives no DONE, the next two one each
    assert 0 in trace.samples
    assert [index for index, _, _, _ in trace.reads] == [1, 2]
    pulses = trace.done_pulses()
    assert len(pulses) == 2
    assert all(fall - rise == pytest.approx(PERIOD) for rise, fall in pulses)

    # a whole idle frame, 13 to 15, with BIASEN high before cycle 0
    check_restart(trace, 670)
    assert trace.starts == [260.0, 885.0, 1885.0]


def test_en_held_low_for_several_clocks(simulate):
    trace = simulate(en_low=650, en_high=990, stop=3600)
    check_codes(trace)
    assert trace.clears[-1][:7] == [0, 0, 1, 0, 0, 0, 1]
    assert [start for start in trace.starts if 650 < start < 990] == []
    assert [index for index, _, _, _ in trace.reads] == [1, 2]
    check_restart(trace, 990)


def test_reset_mid_conversion(simulate):
    # conversion 0 was read at 1135 ns; RST_N falls in conversion 1 and clears the code
    trace = simulate(rst_low=1650, rst_high=1670, stop=4200)
    check_codes(trace)
    biasen, samp, sampe, strobe, plates, done, held, _ = trace.clears[-1]
    assert (biasen, samp, sampe, strobe, plates, done) == (0, 0, 1, 0, 0, 0)
    assert held == 0
    assert [index for index, _, _, _ in trace.reads] == [0, 2, 3]
    check_restart(trace, 1670)


@pytest.mark.parametrize("width", [1.0, 20.0, 200.0])
@pytest.mark.parametrize("offset", [1.3 + 51.1 * step for step in range(22)])
def test_en_pulse_anywhere(simulate, offset, width):
    # Pulses start over the two cycles before conversion 0 and the whole of it. Each start
    # and end stays at least 0.5 ns away from both clock edges.
    low = 260.0 - 2 * PERIOD + offset
    high = low + width
    stop = high + 2600
    trace = simulate(en_low=low, en_high=high, stop=stop)
    check_codes(trace)
    assert trace.clears[-1][:7] == [0, 0, 1, 0, 0, 0, 1]

    # a conversion is read exactly when EN stayed high from its cycle 0 to its read edge
    for index, sampled in trace.samples.items():
        start = max((time for time in trace.starts if time < sampled), default=-math.inf)
        if start + 14 * PERIOD > stop:
            continue
        whole = high < start or low > start + 14 * PERIOD
        assert (index in [read[0] for read in trace.reads]) == whole, f"sample {index}"
    check_restart(trace, high)
