from .errors import MeasurementError, MissingVectorError, NetlistError, RawFileError
from .rawfile import Plot, read_plot, read_raw
from .waveform import (available_dbm, average, dbm, emf_from_available_dbm, peak, phasor,
                       power_dbm, vpeak_from_dbm, watts)
from .compression import Compression, compression_point, drain_efficiency
from .stress import Device, StressPeaks, find_devices, peaks, read_netlist
from .twoport import (Extrapolation, fmax_extrapolated, mason_u, mu, mu_min, s_from_y,
                      y_from_s, y_parameters)
from .trim import error_db, largest_step_db, target_dbm, tgt_volts, worst_error_db
from .settling import Settling, envelope, hold_drift_db, level_db, settling
from .testbench import Summary, summary, unknown_after_reset
from .current_density import CUT_LIMITS, WIRE_LIMITS, Conductor, ratio, ratios, rms, worst
from .spread import spread_pct
