"""Shared test fixtures."""

import pytest

from sahel_gmid.design import pdk_root


@pytest.fixture
def pdk_without(tmp_path):
    """Make a PDK_ROOT whose kit lacks one file, every other entry a link to the real one."""

    def make(pdk, missing):
        real = pdk_root() / pdk

        def mirror(source, target):
            target.mkdir(parents=True, exist_ok=True)
            for entry in source.iterdir():
                relative = str(entry.relative_to(real))
                if relative == missing:
                    continue
                if missing.startswith(relative + "/") and entry.is_dir():
                    mirror(entry, target / entry.name)
                else:
                    (target / entry.name).symlink_to(entry)

        mirror(real, tmp_path / "pdk" / pdk)
        return tmp_path / "pdk"

    return make
