# Netlists of the drawn core

`layout/core.py` draws cuyver_core from these netlists, and `signoff/core.toml` checks the drawing
against them (DRC, LVS and the extracted core's supply and ring periods). They are copies of
`spice/` and of the supply and ring decks as they stood when the core was last drawn, before the
ring, the trim DACs and the detectors' supply were rebuilt and the core gained trim_fast. The
rebuilt core in `spice/` is not drawn yet; until it is, `signoff/cuyver.toml` simulates its
schematic.
