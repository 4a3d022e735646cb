# klayout -zz -r tests/cases/make_spacing.py -rd dir=FOLDER
# layouts with a known count of wide-line space errors, for tests/spacing.test
import os
import pya

M1, M2, M5 = (8, 0), (10, 0), (67, 0)


def pair(width, length, space, y=0.0, spec=M2, second_width=None):
    # two lines along x, one above the other
    upper = width if second_width is None else second_width
    return [(spec, 0.0, y, length, y + width), (spec, 0.0, y + width + space, length, y + width + space + upper)]


CASES = {
    "wide_pair_215": pair(1.5, 1.85, 0.215),
    "wide_pair_235": pair(1.5, 1.85, 0.235),
    "wide_pair_245": pair(1.5, 1.85, 0.245),
    "wide_narrow_215": pair(1.5, 1.85, 0.215, second_width=0.3),
    "narrow_wide_215": pair(0.3, 1.85, 0.215, second_width=1.5),
    "narrow_pair_215": pair(0.3, 2.0, 0.215),
    "width_040": pair(0.40, 2.0, 0.215),
    "width_038": pair(0.38, 2.0, 0.215),
    "run_09": pair(1.5, 0.9, 0.215),
    "run_11": pair(1.5, 1.1, 0.215),
    "three_places": pair(1.5, 1.85, 0.215) + pair(1.5, 1.85, 0.215, y=10.0) + pair(1.5, 1.85, 0.215, y=20.0),
    "metal1_210": pair(1.5, 1.85, 0.21, spec=M1),
    "metal1_225": pair(1.5, 1.85, 0.225, spec=M1) + pair(1.5, 1.85, 0.225, y=10.0),
    "metal5_215": pair(1.5, 1.85, 0.215, spec=M5),
}

folder = globals().get("dir") or "."
os.makedirs(folder, exist_ok=True)
for name, boxes in CASES.items():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for spec, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*spec)).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(folder, name + ".gds"))
