include = "limits.toml"

[models]
no_liberty = "judged by its own benches"

[library]
cells = ["core", "other"]   # two cells
schematic = "spice/{cell}.spice"

[[cell]]
name = "core"
layout = "build/core.gds"
parasitics = "c"

[[bench]]
name = "sweep"
deck = "sweep.sp"
post = "tclsh post.tcl # not a comment"

[[spec]]
name = "extra"
about = "Extra row"
figure = "sweep.extra_v"
max = 2.0
unit = "V"
at = {
    iload = 1e-4
}
