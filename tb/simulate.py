import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "pll_ctrl.sv"


Outcome = namedtuple("Outcome", "case passed crashed message")


class SimulationError(RuntimeError):
    """The bench could not build or run, as opposed to a case that failed."""


def run_cases(parameters, folder, cases=None, driver=None):
    """Runs the cocotb cases around the model in Icarus.

    Returns an Outcome for each case in run order, and the figures that the cases recorded,
    keyed by case. A case that raised anything but an AssertionError crashed: the bench, not
    the logic, is at fault. driver is the bring-up driver's shared library, which the driver
    cases load.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    parameters = Path(parameters).resolve()
    if not parameters.is_file():
        raise SimulationError(f"parameter file {parameters} is missing")

    # The runner passes the environment and this interpreter's path on to the simulator.
    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.insert(0, path)

    from hoysel.parameters import ParameterError, Parameters
    try:
        Parameters.load(parameters)
    except ParameterError as error:
        raise SimulationError(f"parameter file: {error}") from None

    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "cases.jsonl"
    records.unlink(missing_ok=True)
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"
    os.environ["HOYSEL_PARAMETERS"] = str(parameters)
    os.environ["HOYSEL_RECORD_DIR"] = str(folder)
    if driver is not None:
        os.environ["HOYSEL_DRIVER_LIBRARY"] = str(Path(driver).resolve())

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                     timescale=("1ps", "1ps"), log_file=folder / "build.log", always=True)
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"Icarus build failed, see {folder / 'build.log'}: {error}") from None

    results = folder / "results.xml"
    try:
        runner.test(hdl_toplevel="pll_ctrl", test_module=["test_loop", "test_driver", "test_reference"], test_dir=folder,
                    build_dir=folder / "sim_build", results_xml=str(results),
                    testcase=cases, log_file=folder / "cases.log", timescale=("1ps", "1ps"))
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"simulation failed, see {folder / 'cases.log'}: {error}") from None
    if not results.is_file():
        raise SimulationError(f"no results from the simulation, see {folder / 'cases.log'}")

    outcomes = []
    for testcase in ElementTree.parse(results).getroot().iter("testcase"):
        problem = testcase.find("failure")
        if problem is None:
            problem = testcase.find("error")
        if problem is None:
            outcomes.append(Outcome(testcase.get("name"), True, False, ""))
            continue
        message = (problem.get("message") or problem.text or "failed").strip()
        crashed = problem.tag == "error" or problem.get("type") != "AssertionError"
        if crashed:
            message = f"{problem.get('type') or 'error'}: {message}"
        outcomes.append(Outcome(testcase.get("name"), False, crashed, message))
    if cases is not None and len(outcomes) != len(cases):
        raise SimulationError(f"{len(cases)} cases asked for, {len(outcomes)} ran")

    figures = {}
    if records.is_file():
        for line in records.read_text().splitlines():
            entry = json.loads(line)
            figures[entry.pop("case")] = entry
    return outcomes, figures
