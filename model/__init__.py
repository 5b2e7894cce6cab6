"""Behavioural model of the laurel-blind receive lane, built on block simulations."""
