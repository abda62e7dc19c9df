"""Real-number model of miyo-vernier: dies, Icarus runs and measurements."""

from model.die import (Statistics, StatisticsError, check_die, ideal_die, mismatch_die, nominal_die, read_die,
                       spec_die, write_die)
from model.measure import coarse_step, dies, full_range, tone, trim_search
from model.run import ModelRunError, Record, compile_model, run, simulate

__all__ = ["Statistics", "StatisticsError", "check_die", "ideal_die", "mismatch_die", "nominal_die", "read_die",
           "spec_die", "write_die", "coarse_step", "dies", "full_range", "tone", "trim_search", "ModelRunError",
           "Record", "compile_model", "run", "simulate"]
