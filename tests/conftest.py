import os

import pytest


@pytest.fixture(scope="session")
def python():
    """The Python that has the klayout module."""
    command = os.environ.get("PYTHON_EXE")
    if not command:
        pytest.fail("PYTHON_EXE is not set: it names the Python that has the klayout module")
    return command
