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


def kit_python() -> str:
    return os.environ.get("SHAPT_KIT_PYTHON", "/opt/eda/bin/python")
