"""Every file check refuses a GDS that is missing, empty or garbled."""

import importlib
import random

import pytest

from moutra.checks import CheckError
from moutra.checks.__main__ import FILE_CHECKS

NETLIST = "* no cell\n"


@pytest.fixture(params=sorted(FILE_CHECKS))
def check_file(request):
    return importlib.import_module(FILE_CHECKS[request.param]).check_file


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    return path


def test_missing_gds_fails(check_file, netlist, tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check_file(tmp_path / "absent.gds", netlist)


def test_empty_gds_fails(check_file, netlist, tmp_path):
    empty = tmp_path / "empty.gds"
    empty.touch()
    with pytest.raises(CheckError, match="empty file"):
        check_file(empty, netlist)


def test_garbled_gds_fails(check_file, netlist, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(11).randbytes(4096))
    with pytest.raises(CheckError, match="not a GDS stream"):
        check_file(garbled, netlist)
