#!/usr/bin/env tclsh
# Picture of the drawn integrator core for the documents: doc/integrator_core_layout.png,
# rendered by KLayout from build/layout/integrator_core.gds with the kit's layer colours.
set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout integrator_core.gds]
set png [file join $root doc integrator_core_layout.png]
set lyp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
foreach path [list $gds $lyp] {
    if {![file exists $path]} { error "missing $path" }
}
if {![info exists env(PYTHON_EXE)]} { error "PYTHON_EXE names no Python with the klayout module" }

# width in pixels; the height follows the layout's aspect ratio
set width 360
set code {
import sys
import klayout.db as db
import klayout.lay as lay
gds, lyp, png, width = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print("integrator_core layout %.1f um x %.1f um -> %s (%d x %d)" % (box.width(), box.height(), png, width, height))
}
puts [exec $env(PYTHON_EXE) -c $code $gds $lyp $png $width]
