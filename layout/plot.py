# klayout -zz -r layout/plot.py -rd gds=build/layout/gm_core.gds -rd png=doc/gm_core_layout.png
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# drawing layers of the kit, others hidden
shown = {(64, 20): "#a0a0ff", (65, 20): "#60c060", (66, 20): "#ff6060", (67, 20): "#b08040",
         (68, 20): "#4060ff", (69, 20): "#c040c0", (70, 20): "#00b0b0", (66, 13): "#ffa000"}
layout = view.cellview(0).layout()
for props in view.each_layer():
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    if key in shown:
        props.fill_color = int(shown[key][1:], 16)
        props.frame_color = int(shown[key][1:], 16)
        props.dither_pattern = 0
view.zoom_fit()
view.save_image(png, 1200, 900)
