import shutil
import subprocess

from menos import ROOT, netlist, sizes

PATCH = ROOT / "tests" / "faults" / "ota_tail_halved.patch"


def test_the_tail_patch_halves_the_tail_and_still_renders(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "ota_sizes.toml", tmp_path / "cells" / "ota_sizes.toml")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert PATCH.read_text().startswith("Deliberate test bug")
    clean, _ = sizes.read(ROOT / "cells" / "ota_sizes.toml", required=sizes.OTA_DEVICES)
    faulty, _ = sizes.read(tmp_path / "cells" / "ota_sizes.toml", required=sizes.OTA_DEVICES)
    assert abs(faulty["mtail"]["w"] / clean["mtail"]["w"] - 0.5) < 0.001
    assert faulty["mtail"]["ng"] == clean["mtail"]["ng"]
    assert {k: v for k, v in faulty.items() if k != "mtail"} == {k: v for k, v in clean.items() if k != "mtail"}
    netlist.render_ota(tmp_path / "cells" / "ota_sizes.toml", tmp_path / "ota.spice")
    assert "XMtail" in (tmp_path / "ota.spice").read_text()
