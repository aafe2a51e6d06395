"""Device library that counts its Magic runs"""

from echolattice.devices import DeviceLibrary


def counting_library(kit, folder):
    """A device library that records the cells of every Magic run it makes."""
    library = DeviceLibrary(kit, root=folder)
    runs = []
    run_magic = library._run_magic

    def counted(missing):
        runs.append(sorted(missing))
        run_magic(missing)

    library._run_magic = counted
    return library, runs
