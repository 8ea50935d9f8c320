"""The planted faults' patches, read and drawn without simulation."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_a_patch_opens_by_saying_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith(f"Deliberate test bug (planted fault {patch.stem})")


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_a_patch_applies_to_the_committed_files(patch):
    # a regenerated netlist moves the lines a patch edits
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH", pytrace=False)
    done = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


# ---- what each patch does, read without simulation ----

def patched_copy(patch, folder):
    """The committed netlist and plan in folder, with patch applied; returns both parsed."""
    from sentrim.layout import netlist, plan as planmod
    for name in ("netlist/bias_core.spice", "layout/bias_core_plan.toml"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    done = subprocess.run(["git", "apply", str(patch)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    subckt = netlist.read(folder / "netlist" / "bias_core.spice")
    plan = planmod.read(folder / "layout" / "bias_core_plan.toml")
    planmod.check(plan, subckt)
    return subckt, plan


def committed():
    from sentrim.layout import netlist
    return netlist.read(ROOT / "netlist" / "bias_core.spice")


def changed_devices(before, after):
    gone = sorted(set(before.devices) - set(after.devices))
    moved = sorted(name for name in set(before.devices) & set(after.devices)
                   if (before.devices[name].w, before.devices[name].l) != (after.devices[name].w, after.devices[name].l))
    return gone, moved


@pytest.mark.parametrize("name, gone, moved", [
    ("res_half_length", [], ["XR1"]),
    ("no_startup", ["XMST1", "XMST2", "XMSTP"], []),
    ("no_pulldown", ["XMSTP"], []),
    ("no_hold", ["XMPH"], []),
    ("mirror_finger", [], ["XMS3_0"]),
])
def test_a_patch_changes_what_its_header_says_and_nothing_else(tmp_path, name, gone, moved):
    before = committed()
    after, plan = patched_copy(ROOT / "tests" / "faults" / f"{name}.patch", tmp_path)
    assert changed_devices(before, after) == (gone, moved)
    assert not set(gone) & set(plan.placed())
    if name == "res_half_length":
        # every segment, so the total length halves; halving one of eight moves the core
        # current about 7 %, which the trim takes back
        for segment in moved:
            assert after.devices[segment].l == pytest.approx(before.devices[segment].l / 2)
            assert after.devices[segment].w == before.devices[segment].w
        total = sum(d.l for n, d in after.devices.items() if n.startswith("XR1"))
        assert total == pytest.approx(sum(d.l for n, d in before.devices.items() if n.startswith("XR1")) / 2)
    if name == "mirror_finger":
        assert after.devices["XMS3_0"].w == pytest.approx(before.devices["XMS3_0"].w / 2)
        assert after.devices["XMS3_0"].l == before.devices["XMS3_0"].l


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_the_layout_writer_draws_a_patched_copy(tmp_path, patch):
    # a fault's build is `make design`, which must succeed on the faulted netlist and plan
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH: the layout writer needs it", pytrace=False)
    from sentrim.layout import build
    patched_copy(patch, tmp_path)
    gds = build.build(tmp_path / "netlist" / "bias_core.spice", tmp_path / "layout" / "bias_core_plan.toml",
                      tmp_path / "build")
    assert gds.is_file()


def test_every_fault_of_the_configuration_has_its_patch_and_no_patch_is_spare():
    import tomllib
    named = set()
    for path in (ROOT / "signoff" / "bias_core.toml", ROOT / "signoff" / "bias_core.limits.toml"):
        for fault in tomllib.loads(path.read_text()).get("fault", []):
            named.add(ROOT / fault["patch"])
    assert named == set(PATCHES)
