#!/usr/bin/env python3
# ==============================================================================
#  flow.py                   stock OpenROAD flow on the controller
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
WORK     = Path("build") / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN   = "spora_ctrl"
CORNERS  = ("slow", "fast")
CORES    = 2

# ------------------------------------------------------------------------------
#  Flow set-up
# ------------------------------------------------------------------------------

CONFIG = f"""\
export DESIGN_NAME        = {DESIGN}
export DESIGN_NICKNAME    = {DESIGN}
export PLATFORM           = {PLATFORM}
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = {ROOT / "rtl" / "spora_ctrl.sv"}
export SDC_FILE           = $(DESIGN_HOME_OWN)/{DESIGN}.sdc
export MAKE_TRACKS        = $(DESIGN_HOME_OWN)/make_tracks.tcl
export FASTROUTE_TCL      = $(DESIGN_HOME_OWN)/fastroute.tcl

export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.45

export CORNERS            = {" ".join(CORNERS)}
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES          = {CORES}
"""

# The platform's tracks miss the cell grid, which makes pin access and
# routing several times slower. These follow the cells' pitches.
TRACKS = """\
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
"""

# The reference clocks every flop on its falling edge. fb clocks only the
# band-search counter, whose count is read in the clk domain while it is
# static, and the window enable crosses into the fb domain through two flops.
# fb is timed at 125 MHz, above its fastest band (about 114 MHz at N = 8).
SDC = """\
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name fb  -period 8.0  [get_ports fb]
set_clock_groups -asynchronous -group clk -group fb
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set inputs [get_ports {quiet wide_pulse reg_write reg_addr* reg_wdata*}]
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_input_transition 0.2 [all_inputs]
set_false_path -from [get_ports rst_n]

set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
"""

# Slack at each corner, electrical and antenna violations, on the routed and
# extracted design. The electrical checks go to a report, because their
# counting commands crash on this OpenROAD build.
STA = """\
read_db $::env(RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(SDC)
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts "setup_slack_$corner = [worst_slack -corner $corner -max]"
    puts "hold_slack_$corner = [worst_slack -corner $corner -min]"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > checks.rpt

check_antennas
puts "antenna_violations = [ant::antenna_violation_count]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"
"""


def run(command, log, **options):
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        sys.stderr.write(Path(log).read_text()[-3000:])
        sys.exit(f"flow: {' '.join(map(str, command[:3]))} exited with {done.returncode}, see {log}")


def values(text, names):
    """Figures printed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(hits) != 1:
            raise ValueError(f"{name} printed {len(hits)} times")
        found[name] = float(hits[0])
    return found


def route_violations(log):
    """Violations that the detailed router reports after its last iteration."""
    if not log.is_file():
        raise ValueError(f"no router log {log}")
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise ValueError(f"no violation count in {log}")
    return int(counts[-1])


def electrical_violations(report):
    """Slew, capacitance and fanout violators at either corner."""
    if not report.is_file():
        raise ValueError(f"no check report {report}")
    return sum(1 for line in report.read_text().splitlines() if "(VIOLATED)" in line)


def worst(figures, kind):
    """Least slack of one kind over the corners."""
    return min(figures[f"{kind}_slack_{corner}"] for corner in CORNERS)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not hold the OpenROAD flow")

    # fresh run in build/flow
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    for name in ("flow.log", "sta.log", "checks.rpt"):
        (WORK / name).unlink(missing_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "config.mk").write_text(CONFIG.replace("$(DESIGN_HOME_OWN)", str((ROOT / WORK).resolve())))
    (WORK / f"{DESIGN}.sdc").write_text(SDC)
    (WORK / "sta.tcl").write_text(STA)
    (WORK / "make_tracks.tcl").write_text(TRACKS)
    (WORK / "fastroute.tcl").write_text(FASTROUTE)

    results = Path("results") / PLATFORM / DESIGN / "base"
    logs    = Path("logs") / PLATFORM / DESIGN / "base"
    run(["make", "-f", f"{flow_home}/Makefile", "DESIGN_CONFIG=config.mk", f"{logs}/6_report.log"],
        WORK / "flow.log", cwd=WORK)

    environment = dict(os.environ, RESULTS=str(results), SDC=f"{DESIGN}.sdc",
                       PLATFORM_LIB=f"{flow_home}/platforms/{PLATFORM}/lib")
    run(["openroad", "-no_init", "-no_splash", "-exit", "sta.tcl"], WORK / "sta.log", cwd=WORK, env=environment)

    try:
        names = [f"{kind}_slack_{corner}" for kind in ("setup", "hold") for corner in CORNERS]
        counts = ["antenna_violations", "unrouted_nets"]
        figures = values((WORK / "sta.log").read_text(), names + counts)
        figures["electrical_violations"] = electrical_violations(WORK / "checks.rpt")
        counts.append("electrical_violations")
        routing = route_violations(WORK / logs / "5_2_route.log")
    except ValueError as error:
        sys.exit(f"flow: {error}")

    for name in names + counts:
        print(f"{name} = {figures[name]:g}")
    print(f"route_violations = {routing}")
    print(f"violations = {routing + int(sum(figures[name] for name in counts))}")
    print(f"setup_slack_ns = {worst(figures, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(figures, 'hold'):.4f}")


if __name__ == "__main__":
    main()
