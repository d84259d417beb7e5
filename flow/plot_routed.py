#-------------------------------------------------------------------------------
# plot_routed.py  Picture of the routed logic
#-------------------------------------------------------------------------------
#   klayout -zz -r flow/plot_routed.py -rd gds=RUN/results/asap7/conrill_core/base/6_final.gds \
#           -rd png=doc/plots/logic_routed.png
import os
import sys

import pya

lyp = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout", "asap7.lyp")
for path in (gds, lyp):                                 # noqa: F821 (gds is given with -rd)
    if not os.path.isfile(path):
        sys.stderr.write(f"plot_routed: {path} is missing\n")
        sys.exit(1)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, lyp, True)                        # noqa: F821
view.add_missing_layers()
view.max_hier()

view.zoom_fit()
view.save_image(png, 800, 800)                          # noqa: F821
