# ---------------------------------------------------------------------------
# __init__.py   phase noise and jitter budget of the PLL
# ---------------------------------------------------------------------------
from .assembly import Estimate, estimate  # noqa: F401
from .phase import BudgetError  # noqa: F401
from .rawfile import NoiseFileError  # noqa: F401
