import os

WIDTH = 900

view = pya.LayoutView()
# gds and out come from klayout -rd
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
if box.empty() or box.width() < 1:
    raise RuntimeError(f"{gds} has no top cell drawn")
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(out, WIDTH, height, 0, 0, 0, box, False)
print(f"{out}: {WIDTH} x {height} px")
