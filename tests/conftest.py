"""Shared fixtures"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def device_cache(tmp_path_factory):
    """One Magic device cache for the whole session"""

    return tmp_path_factory.mktemp("devices")
