"""Device generation and terminal finding"""

from echolattice.devices.library import Device, DeviceError, DeviceLibrary

__all__ = ["Device", "DeviceError", "DeviceLibrary"]
