"""Device library that counts its generator runs"""

from echolattice.devices import DeviceLibrary


def counting_library(kit, folder):
    """A device library that records the cells of every generator run it makes, Magic or KLayout."""
    library = DeviceLibrary(kit, root=folder)
    runs = []
    name = f"_run_{kit.device_source}"
    run = getattr(library, name)

    def counted(missing):
        runs.append(sorted(missing))
        run(missing)

    setattr(library, name, counted)
    return library, runs
