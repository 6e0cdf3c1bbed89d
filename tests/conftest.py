import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from egad.kit.library import read_kit, read_kit_models
from egad.kit.netlist import kit_spice, read_netlist

DEFAULT_CELLS = [f"sky130_fd_sc_hd__{cell}" for cell in
                 ("a21oi_1", "o2bb2a_2", "mux2i_1", "xnor2_1", "maj3_1", "buf_8", "inv_1", "nand2_1")]
THREE_STATE = ["sky130_fd_sc_hd__einvp_1", "sky130_fd_sc_hd__ebufn_1"]


@pytest.fixture(scope="session")
def kit():
    return read_netlist(kit_spice())


# One parse of the tt Liberty serves every test that reads the kit at run time.
@pytest.fixture(scope="session")
def kit_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("kit")


@pytest.fixture(scope="session")
def tt(kit_cache):
    return read_kit("tt_025C_1v80", DEFAULT_CELLS + THREE_STATE, cache_dir=kit_cache)


@pytest.fixture(scope="session")
def ss(kit_cache):
    return read_kit("ss_n40C_1v28", DEFAULT_CELLS, cache_dir=kit_cache)


# One parse of the whole tt Liberty for the logic models of every kit cell.
@pytest.fixture(scope="session")
def kit_models(kit_cache):
    return read_kit_models("tt_025C_1v80", cache_dir=kit_cache)


# The kit's layouts, extracted once by signoff extract for the whole session.
@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    from egad.kit.extract import run_extract

    folder = tmp_path_factory.mktemp("extracted")
    run_extract(DEFAULT_CELLS, folder, folder / "log")
    return folder


# The flip-flops and latches of the default list, extracted once for the session.
SEQUENTIAL = [f"sky130_fd_sc_hd__{cell}" for cell in ("dfxtp_1", "dfrtp_1", "dlxtp_1")]


@pytest.fixture(scope="session")
def extracted_sequential(tmp_path_factory):
    from egad.kit.extract import run_extract

    folder = tmp_path_factory.mktemp("extracted_sequential")
    run_extract(SEQUENTIAL, folder, folder / "log")
    return folder


# Scan flip-flops, extracted once for the session.
SCAN = [f"sky130_fd_sc_hd__{cell}" for cell in ("sdfrtp_1", "sdfxtp_1")]


@pytest.fixture(scope="session")
def extracted_scan(tmp_path_factory):
    from egad.kit.extract import run_extract

    folder = tmp_path_factory.mktemp("extracted_scan")
    run_extract(SCAN, folder, folder / "log")
    return folder


def seed_kit(folder: Path, kit_cache: Path, corners=("tt_025C_1v80", "ss_n40C_1v28")) -> Path:
    """A build folder holding the session's parses of the kit's Liberty."""
    (folder / "kit").mkdir(parents=True)
    for corner in corners:
        shutil.copy(kit_cache / f"{corner}.json", folder / "kit" / f"{corner}.json")
        models = kit_cache / f"models_{corner}.json"
        if models.is_file():
            shutil.copy(models, folder / "kit" / models.name)
    return folder


# A build folder of the command line's own.
@pytest.fixture
def build(tmp_path, monkeypatch, kit_cache, tt, ss, kit_models):
    from egad import cli

    folder = seed_kit(tmp_path / "build", kit_cache)
    monkeypatch.setattr(cli, "BUILD", folder)
    monkeypatch.setattr(cli, "REPORTS", tmp_path / "reports")
    return folder


# The same inside the project, for the commands that hand the build to signoff.
@pytest.fixture
def project_build(request, monkeypatch, kit_cache, tt, ss, kit_models):
    from egad import cli, flow

    folder = flow.ROOT / "build" / "tests" / f"{request.node.name[:40]}_{os.getpid()}"
    shutil.rmtree(folder, ignore_errors=True)
    seed_kit(folder, kit_cache)
    monkeypatch.setattr(cli, "BUILD", folder)
    monkeypatch.setattr(cli, "REPORTS", folder / "committed_reports")
    yield folder
    shutil.rmtree(folder, ignore_errors=True)
