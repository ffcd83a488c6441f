from concurrent.futures import ThreadPoolExecutor

import pytest

from pcl import loop

BANDS = (0, 15, 16, 31)


@pytest.fixture(scope="module")
def frequencies(tmp_path_factory):
    run = loop.setup("tt", tmp_path_factory.mktemp("ring"))
    points = [(band, fine) for band in BANDS for fine in (0, 63)]
    with ThreadPoolExecutor(4) as pool:
        found = dict(zip(points, pool.map(lambda point: loop.ring_frequency(run, *point), points)))
    for (band, fine), hertz in found.items():
        print(f"tt band {band} fine {fine}: {hertz / 1e9:.4f} GHz")
    return found


def test_frequency_rises_with_band(frequencies):
    for fine in (0, 63):
        ladder = [frequencies[band, fine] for band in BANDS]
        assert ladder == sorted(ladder) and len(set(ladder)) == len(ladder), ladder


def test_frequency_rises_with_fine(frequencies):
    for band in BANDS:
        assert frequencies[band, 63] > frequencies[band, 0] * 1.02, band
