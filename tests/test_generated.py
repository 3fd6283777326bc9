"""Generated netlists equal what their generator writes now."""
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_cdac_netlists_match_generator(tmp_path):
    """design/kaudra_cdac4.spice and kaudra_cdac5.spice come from design/gen/gen_cdac.py."""
    gen = tmp_path / "design" / "gen"
    gen.mkdir(parents=True)
    shutil.copy(os.path.join(ROOT, "design", "gen", "gen_cdac.py"), gen)
    subprocess.run([sys.executable, str(gen / "gen_cdac.py")], check=True)
    for cell in ("kaudra_cdac4", "kaudra_cdac5"):
        with open(os.path.join(ROOT, "design", cell + ".spice")) as f:
            committed = f.read()
        built = (tmp_path / "design" / (cell + ".spice")).read_text()
        assert built == committed, cell + " differs from its generator's output"
