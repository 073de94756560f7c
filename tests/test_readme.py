# README examples

import contextlib
import io
import os
import re

import pytest

from tests.conftest import ROOT

# Find the Python examples and the outputs that their comments promise
BLOCKS = re.findall(r"```python\n(.*?)```", (ROOT / "README.md").read_text(), re.S)
PRINTED = re.compile(r"^print\((.*)\)\s+# (.+)$", re.M)


def test_readme_has_an_example_of_every_primitive():
    print(f"looking for an example of each primitive among {len(BLOCKS)} blocks")
    for primitive in ("Mos", "GuardRing", "DiffPair", "Mirror", "MimArray", "ResistorArray"):
        assert any(f"import {primitive}" in block for block in BLOCKS), primitive


@pytest.mark.parametrize("number", range(len(BLOCKS)))
def test_readme_example_runs(tmp_path, number):
    block = BLOCKS[number]
    print(f"running README example {number + 1}:\n{block}")
    namespace = {}
    output = io.StringIO()
    previous = os.getcwd()
    os.chdir(tmp_path)
    try:
        # Run an example that shows a refusal up to its ValueError
        if "# ValueError:" in block:
            message = block.split("# ValueError: ", 1)[1].splitlines()[0]
            code = "\n".join(line for line in block.splitlines() if not line.startswith("# ValueError"))
            with pytest.raises(ValueError) as refused:
                exec(code, namespace)
            assert str(refused.value) == message
            return
        with contextlib.redirect_stdout(output):
            exec(block, namespace)
    finally:
        os.chdir(previous)

    # Compare each printed line that its comment spells out
    printed = output.getvalue().splitlines()
    promised = [comment for _, comment in PRINTED.findall(block) if not comment.startswith("the ")]
    for comment in promised:
        assert comment in printed, f"README promises {comment!r}, the example printed {printed}"
