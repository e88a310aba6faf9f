# ==============================================================================
# __init__.py
# Measurement scripts for the twilight-tally benches
# ==============================================================================


class MeasurementError(Exception):
    """A waveform or input file that cannot give a valid figure."""
