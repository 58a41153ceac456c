"""ridgeband: measurements for the ridgeband_lna benches (raw files, RF, transient, corners)."""
