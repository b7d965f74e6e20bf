import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture
def unlabelled():
    """Ports of a read GDS that have no label on a pin layer of metal in its top cell."""
    pin_layers = {(8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (134, 2)}

    def missing(layout, ports):
        top = layout.top_cell()
        labelled = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in top.shapes(index).each():
                if shape.is_text():
                    labelled.setdefault(shape.text_string, set()).add((info.layer, info.datatype))
        return [port for port in ports if not labelled.get(port, set()) & pin_layers]

    return missing
