"""inis-dual: budget, ideal loop and measurements of the dual-mode delta-sigma modulator."""
