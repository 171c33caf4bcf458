import pytest

from moutra import devices
from moutra.devices import DeviceError, normalise


def test_unknown_device_is_refused():
    with pytest.raises(DeviceError, match="unknown device nokit"):
        normalise("nokit", w=1, l=1)


@pytest.mark.parametrize(
    "name, refused, taken",
    [
        ("nfet_01v8_lvt", {"w": 0.41, "l": 1}, {"w": 0.42, "l": 1}),
        ("pfet_01v8_lvt", {"w": 1, "l": 0.34}, {"w": 1, "l": 0.35}),
        ("nfet_01v8_lvt", {"w": 1, "l": 20.5}, {"w": 1, "l": 20}),
        ("pfet_01v8_lvt", {"w": 1, "l": 20.5}, {"w": 1, "l": 20}),
        ("nfet_03v3_nvt", {"w": 1, "l": 0.45}, {"w": 1, "l": 0.5}),
        ("cap_mim_m3_1", {"w": 1.9, "l": 2}, {"w": 2, "l": 2}),
    ],
)
def test_limits_just_past_and_at(name, refused, taken):
    with pytest.raises(DeviceError):
        normalise(name, **refused)
    assert dict(normalise(name, **taken))["w"] == taken["w"]


def test_missing_size_is_refused():
    with pytest.raises(DeviceError, match="needs l"):
        normalise("nfet_01v8_lvt", w=1)


def test_generated_nfet_has_terminals(device_cache):
    dev = devices.device("nfet_01v8_lvt", cache=device_cache, w=1.0, l=4.0)
    source, drain, gate = dev.terminals["S"][0], dev.terminals["D"][0], dev.terminals["G"][0]
    channel = dev.terminals["channel"][0]
    assert source.right < channel.left < channel.right < drain.left
    assert gate.bottom > channel.top
    assert abs(channel.width() - 4.0) < 1e-6 and abs(channel.height() - 1.0) < 1e-6


def test_cache_is_reused(device_cache, monkeypatch):
    devices.device("nfet_01v8_lvt", cache=device_cache, w=1.0, l=4.0)

    def no_magic(*args):
        raise AssertionError("Magic ran for a cached device")

    monkeypatch.setattr(devices, "_run_magic", no_magic)
    devices.device("nfet_01v8_lvt", cache=device_cache, w=1.0, l=4.0)


def test_cap_terminals(device_cache):
    dev = devices.device("cap_mim_m3_1", cache=device_cache, w=2, l=2)
    assert dev.terminals["top"] and dev.terminals["bottom"]


def test_magic_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "magic_script", lambda jobs: "quit -noprompt\n")
    with pytest.raises(DeviceError, match="wrote no GDS"):
        devices.device("nfet_01v8_lvt", cache=tmp_path, w=1.0, l=1.0)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeviceError, match="magic is not on PATH"):
        devices.device("nfet_01v8_lvt", cache=tmp_path, w=1.0, l=1.5)
