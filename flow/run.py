"""OpenROAD flow of the logic."""

import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = "gimtherm_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = 2


class FlowError(Exception):
    """The flow did not finish, or one of its reports is missing or unreadable."""


def count_route_violations(text):
    """Violations listed in a detailed-route DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"unexpected line in the route report: {line!r}")
    return count


def final_route_violations(log):
    """Violation count of the last detailed-route iteration, from its log."""
    found = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not found:
        raise FlowError("the route log gives no violation count")
    return int(found[-1])


def worst_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing session."""
    slacks = {}
    for kind, key in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{len(found)} worst {key} slacks in the timing report")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {key} slack reads {found[0]!r}") from None
        # An unconstrained design reports a huge slack, which proves nothing.
        if not abs(value) < 1e6:
            raise FlowError(f"worst {key} slack is {found[0]}: nothing was timed")
        slacks[key] = value
    return slacks


def require(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {os.path.relpath(path, ROOT)}")
    return path


def read(path):
    with open(require(path)) as handle:
        return handle.read()


def run_flow(env):
    command = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW}/config.mk",
               f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "finish"]
    print("flow: " + " ".join(command), flush=True)
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=env)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or "Elapsed time" in line:
                print("flow: " + line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"make exited with {process.returncode}, see build/flow/flow.log")


def corner_slacks(env, results, corner, library):
    session = dict(env, SLACK_LIBERTY=library, SLACK_ODB=os.path.join(results, "6_final.odb"),
                   SLACK_SDC=os.path.join(results, "6_final.sdc"),
                   SLACK_SPEF=os.path.join(results, "6_final.spef"))
    for name in ("SLACK_LIBERTY", "SLACK_ODB", "SLACK_SDC", "SLACK_SPEF"):
        require(session[name])
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                             os.path.join(FLOW, "slack.tcl")],
                            capture_output=True, text=True, env=session)
    with open(os.path.join(WORK, f"slack_{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the {corner} timing session exited with {result.returncode}")
    if re.search(r"^\[ERROR", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"the {corner} timing session reported an error")
    return worst_slacks(result.stdout)


def main():
    env = dict(os.environ)
    if not env.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    platform = os.path.join(env["FLOW_HOME"], "platforms", PLATFORM)

    # start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    run_flow(env)

    # route violations
    subfolder = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(WORK, "results", subfolder)
    violations = count_route_violations(
        read(os.path.join(WORK, "reports", subfolder, "5_route_drc.rpt")))
    logged = final_route_violations(read(os.path.join(WORK, "logs", subfolder, "5_2_route.log")))
    if logged != violations:
        raise FlowError(f"the route report lists {violations} violations, its log {logged}")
    figures = {"route_violations": violations}

    # slack with one corner loaded in each session
    for corner, library in CORNERS.items():
        print(f"flow: timing at the {corner} corner", flush=True)
        slacks = corner_slacks(env, results, corner, os.path.join(platform, "lib", library))
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    for key, value in figures.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
