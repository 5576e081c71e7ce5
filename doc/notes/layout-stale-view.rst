Stale core view read back by the layout script
==============================================

After the pin positions in layout/core.tcl were changed, `signoff extract
signoff/core.toml core` still found the guard ring of every transistor shorted
to the diffusion beside it. The metal2 of the core held a second stub per
device at the old position. Magic's `load core` had read build/layout/core.mag
from the run before, and the script painted on top of it.

The script now deletes build/layout before it loads the core, so every
`make layout` draws from an empty cell.
