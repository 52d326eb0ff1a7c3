# Arquel

Arquel is a Python sizing tool for analog/RF blocks on the IHP SG13G2 open PDK. Its first block is
`designs/lna_nc`: an inductorless, noise-cancelling wideband LNA (spec in `spec.yaml`, corners in
`corners.yaml`, hand analysis and spec freeze in `spec-freeze.md`).

## Commands

    make lna     # prints the hand sizing of designs/lna_nc (gm1, Ic1, A, RF, currents, S21, NF, IIP3)
    make test    # runs the pytest suite (hand formulas vs ngspice on ideal decks, spec/corner loaders)

Both create `.venv/` first (once, again only when `requirements.txt` or `pyproject.toml` change).
`make lna` writes nothing but the terminal output; `make test` writes only pytest's temporary
directories. Needs `python3` (3.11), `ngspice` 45 on the PATH and the kit at `PDK_ROOT` (default
`/opt/pdk`).

## Libraries

All named libraries are served from PyPI and pinned in `requirements.txt`: numpy, scipy, pymoo,
optuna, spicelib, Jinja2, scikit-rf, pytest, PyYAML, matplotlib. No substitute was needed.
