"""Fixtures of every test"""

import pytest


# Point TMPDIR at a folder of the worker's own before any test starts a tool. The kit's PCell library writes
# one fixed file in the temp folder and deletes it as it loads, so KLayout runs of two workers at once would
# delete it under each other.
@pytest.fixture(scope="session", autouse=True)
def own_temp_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tmp")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TMPDIR", str(folder))
        yield folder
