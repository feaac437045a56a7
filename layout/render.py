"""Writes doc/slice_layout.png from the slice's GDS; run in $PYTHON_EXE (make layout-png)."""

import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# markers, fill and text layers hidden
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    if props.source_layer in (63, 51, 52, 128, 189, 235) or props.source_datatype in (25,):
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 760)
