"""Sequencer through the stock ORFS flow."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
WORK = os.path.join(ROOT, "build", "flow", "run")
RESULTS = os.path.join(WORK, "results", "ihp-sg13g2", "sequencer", "base")
REPORTS = os.path.join(WORK, "reports", "ihp-sg13g2", "sequencer", "base")
LIBS = {
    "slow": os.path.join(FLOW_HOME, "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": os.path.join(FLOW_HOME, "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"),
}
DRC = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
SDC = os.path.join(ROOT, "flow", "sequencer.sdc")

# Timing of one corner. The worst slack counts every path group, the
# asynchronous (recovery, removal) and the clock gating checks included;
# OpenSTA infers the latter only when asked.
STA = """
set sta_gated_clock_checks_enabled 1
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
foreach kind {{max min}} {{
    set path [find_timing_paths -from [get_ports RX_EN] -path_delay $kind -group_path_count 100]
    set worst ""
    foreach one $path {{
        set slack [get_property $one slack]
        if {{$worst eq "" || $slack < $worst}} {{ set worst $slack }}
    }}
    puts "rx_en_${{kind}}_slack = $worst"
}}
puts "rx_en_late = $rx_en_late"
puts "rx_en_hold = $rx_en_hold"
puts "period = $clk_period"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_checks -from [get_ports RX_EN] -path_delay min_max -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta: done"
"""

ANTENNA = """
read_db {odb}
check_antennas -report_file {report}
puts "antenna: done"
"""


class FlowError(Exception):
    pass


def run(command, log, cwd=ROOT, env=None):
    """Run a command; its output goes to log. Raises on a non-zero exit."""
    with open(log, "w") as file:
        result = subprocess.run(command, cwd=cwd, stdout=file, stderr=subprocess.STDOUT, env=env)
    with open(log) as file:
        text = file.read()
    if result.returncode != 0:
        raise FlowError(f"{os.path.basename(command[0])} exited with {result.returncode}; see {log}")
    return text


def need(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    return path


def value(text, name, log):
    found = re.findall(rf"^{name} = (-?[0-9.eE+-]+)$", text, flags=re.M)
    if len(found) != 1:
        raise FlowError(f"expected one '{name} = X' line, found {len(found)}; see {log}")
    return float(found[0])


def orfs():
    """The stock flow, from synthesis to the filled GDS."""
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    run(["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/config.mk", "PLATFORM=ihp-sg13g2",
         f"WORK_HOME={WORK}", f"SEQUENCER_ROOT={ROOT}", "NUM_CORES=2", "finish"],
        os.path.join(WORK, "orfs.log"))
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        need(os.path.join(RESULTS, name))


def route_drc():
    """Violations left by the detailed router, from its report and its log."""
    report = need(os.path.join(REPORTS, "5_route_drc.rpt"))
    with open(report) as file:
        count = len(re.findall(r"^\s*violation type:", file.read(), flags=re.M))
    log = need(os.path.join(WORK, "logs", "ihp-sg13g2", "sequencer", "base", "5_2_route.log"))
    with open(log) as file:
        text = file.read()
    final = re.findall(r"Number of violations = (\d+)", text)
    if not final:
        raise FlowError(f"the detailed router's log gives no count of violations; see {log}")
    return max(count, int(final[-1]))


def antennas():
    script = os.path.join(WORK, "antenna.tcl")
    report = os.path.join(WORK, "antenna.rpt")
    log = os.path.join(WORK, "antenna.log")
    with open(script, "w") as file:
        file.write(ANTENNA.format(odb=os.path.join(RESULTS, "6_final.odb"), report=report))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", script], log)
    if "antenna: done" not in text:
        raise FlowError(f"check_antennas did not finish; see {log}")
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError(f"check_antennas gave no count; see {log}")
    return int(nets[-1]) + int(pins[-1])


def klayout_drc():
    """The kit's KLayout deck on the routed GDS, one thread, density aside."""
    folder = os.path.join(WORK, "drc")
    os.makedirs(folder, exist_ok=True)
    log = os.path.join(folder, "run_drc.log")
    gds = os.path.join(RESULTS, "6_final.gds")
    run([sys.executable, DRC, f"--path={gds}", "--topcell=sequencer", f"--run_dir={folder}",
         "--mp=1", "--run_mode=deep", "--no_density"], log)
    with open(log) as file:
        text = file.read()
    for part in ("tables 'main'", "maximum ruleSet"):
        if f"KLayout DRC run for {part} completed" not in text:
            raise FlowError(f"the KLayout deck did not finish its {part}; see {log}")
    databases = [name for name in os.listdir(folder) if name.endswith(".lyrdb")]
    if not databases:
        raise FlowError(f"the KLayout deck left no result database; see {log}")
    count = 0
    for name in databases:
        with open(os.path.join(folder, name)) as file:
            count += len(re.findall(r"<item>", file.read()))
    return count


def timing(corner):
    script = os.path.join(WORK, f"sta_{corner}.tcl")
    log = os.path.join(WORK, f"sta_{corner}.log")
    with open(script, "w") as file:
        file.write(STA.format(odb=os.path.join(RESULTS, "6_final.odb"), lib=LIBS[corner], sdc=SDC,
                              spef=os.path.join(RESULTS, "6_final.spef")))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", script], log)
    if "sta: done" not in text:
        raise FlowError(f"the timing script did not finish; see {log}")
    return {name: value(text, name, log) for name in
            ("setup_slack", "hold_slack", "rx_en_max_slack", "rx_en_min_slack", "rx_en_late", "rx_en_hold",
             "period")}


def main():
    try:
        orfs()
        violations = route_drc() + antennas() + klayout_drc()
        corners = {corner: timing(corner) for corner in ("slow", "fast")}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack']:.3f}")
    # RX_EN launches from the falling edge of CLK at rx_en_late (max) and
    # rx_en_hold (min) after it; its slack moves the bounds
    setup = max(f["period"] / 2 - f["rx_en_late"] - f["rx_en_max_slack"] for f in corners.values())
    hold = max(f["rx_en_hold"] - f["rx_en_min_slack"] for f in corners.values())
    print(f"rx_en_setup_ns = {setup:.3f}")
    print(f"rx_en_hold_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
