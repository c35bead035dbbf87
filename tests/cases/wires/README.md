# Wire case layouts

The GDS files here are generated. `tresk draw` writes them from
`tests/cases/wires.toml` on the kit's layer map and default vias, and each file's
GDS library name is TRESK_DRAW. Edit the table and draw again, never a file here.
