"""Loop model of the PLL: the linearised loop (loop.py) and the kappa jitter budget (budget.py)."""
