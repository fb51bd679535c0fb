"""Shared fixtures"""

import pytest


@pytest.fixture(scope="session")
def device_cache(tmp_path_factory):
    """One Magic device cache for the whole session"""

    return tmp_path_factory.mktemp("devices")
