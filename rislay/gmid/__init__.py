"""gm/ID device tables: ngspice sweeps of unit devices, and the lookup used by sizing."""
