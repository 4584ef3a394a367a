"""Lowdex two-point trim procedure."""

from .procedure import AIM_INTERCEPT_DBFS, CAL_LEVELS_DBFS, TrimError, TrimResult, line_through, trim

__all__ = ["AIM_INTERCEPT_DBFS", "CAL_LEVELS_DBFS", "TrimError", "TrimResult", "line_through", "trim"]
