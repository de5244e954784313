"""blapipe behavioural model: recombination, ideal pipeline, bench measurements."""
