# Layout script

Each drawn cell comes from its own klayout.db script in `layout/` (`gd_switches.py`, `gd_trim.py`,
`gd_sh.py`),
which places the kit's SG13_dev PCells and plain shapes and writes build/gds/CELL.gds. The calls
they share (the canvas, the mirrored pen and the loading of the kit's PCells) are in
`layout/drawing.py`. `make layout` runs it with
the kit's KLayout Python, and `make test` runs it before sign-off. `layout/render.py` draws each
cell into doc/ in the kit's layer colours (`make layout-png`). The floorplans, the extracted
figures and the design notes of each cell are in the notes of gd_switches, gd_trim and gd_sh.

## Two layout runs side by side

While `make crossings` and `make convergence` started together on 22 Dec 2026, one of the two
layout runs stopped while the kit's PCell library loaded, with FileNotFoundError on
/tmp/via_stack_code_pre.py. The library writes each preprocessed PCell module under a fixed name
in the temporary folder and deletes it after the import, so the second run deleted the first
one's file. The script now gives the library a temporary folder of its own, and three runs
started together wrote their cells without an error.
