# ----------------------------------------------------------------------------
# layout_picture.py  Generates doc/nunrect_rectifier.png from the drawn core
# ----------------------------------------------------------------------------
# Run by make picture after make layout, with $PYTHON_EXE (KLayout's module).
# Magic writes the GDS in a session of its own, since the build session
# writes no GDS.
import os
import subprocess
import sys
import tempfile

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "build", "layout")
GDS = os.path.join(LAYOUT, "nunrect_rectifier.gds")
PICTURE = os.path.join(ROOT, "doc", "nunrect_rectifier.png")
PDK = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech")
SIZE = 900
LIMIT = 200 * 1024

# GDS from the .mag cells
with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
    script.write("load nunrect_rectifier\ngds write %s\nquit -noprompt\n" % GDS)
subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                os.path.join(PDK, "magic", "sky130A.magicrc"), script.name],
               cwd=LAYOUT, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
               check=True)
os.unlink(script.name)

# picture in the kit's colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(PDK, "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, SIZE, SIZE)

size = os.path.getsize(PICTURE)
if size > LIMIT:
    sys.exit("layout_picture: %s is %d bytes, over %d" % (PICTURE, size, LIMIT))
print("layout_picture: wrote %s (%d bytes)" % (PICTURE, size))
