"""Verification wrappers (DRC, LVS, Magic extraction, netgen) for SHAPT.

Standard library only: every module shells out to the kit tools.
"""
import os
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class VerifyError(RuntimeError):
    """A verification tool crashed or produced no usable result."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    return pdk_root() / PDK_NAME


def tool_env() -> dict:
    """Environment for kit tools: PDK_ROOT set, PDK forced to ihp-sg13g2."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK_NAME
    return env



# our own make's variables: the flow's Makefile is not safe under the -j and jobserver
# that `make test` (make -j) passes down; parallelism inside the flow is NUM_CORES
MAKE_VARS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def orfs_env(**extra: str) -> dict:
    """Environment for an OpenROAD-flow-scripts make: our make's variables removed,
    TMPDIR=/tmp (yosys-abc hangs on a long TMPDIR), then ``extra``."""
    env = {k: v for k, v in os.environ.items() if k not in MAKE_VARS}
    env["TMPDIR"] = "/tmp"
    env.update(extra)
    return env


def kit_python() -> str:
    return os.environ.get("SHAPT_KIT_PYTHON", "/opt/eda/bin/python")
