import sys
from schematic import Sheet, symbol

root = sys.argv[1]
sheet = Sheet("ota.py")

sheet.ports(-1300, -760, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("ipin", "ibias")])

# sizes: width, length, fingers
pair = (1000, 1, 20)
bias = (20, 2, 2)
nfet_mirror = (50, 10, 5)
nfet_cascode = (60, 3, 6)
pfet_mirror = (30, 4, 3)
pfet_cascode = (80, 2, 8)


def fet(kind, model, name, x, y, size, drain, gate, source, body, reason):
    width, length, fingers = size
    sheet.fet(kind, model, name, x, y, width, length,
              {"D": drain, "G": gate, "S": source, "B": body}, reason, nf=fingers)


# bias and input pair
fet("p", "pfet_01v8", "MB", -1000, -520, bias, "ibias", "ibias", "vdd", "vdd", "bias diode: one tail unit")
fet("p", "pfet_01v8", "MT[9:0]", -750, -520, bias, "tail", "ibias", "vdd", "vdd", "tail: ten units, weak inversion")
fet("p", "pfet_01v8", "M1", -600, -300, pair, "d1", "inp", "tail", "tail", "pair: weak inversion, 1/f area")
fet("p", "pfet_01v8", "M2", -100, -300, pair, "d2", "inn", "tail", "tail", "pair: weak inversion, 1/f area")

# nfet mirrors with cascodes
fet("n", "nfet_01v8", "M3C", -600, 0, nfet_cascode, "g1", "d1", "s3", "vss", "cascode: weak inversion, low vdsat")
fet("n", "nfet_01v8", "M3", -600, 160, nfet_mirror, "s3", "g1", "e3", "vss", "mirror: degenerated, long for 1/f")
fet("n", "nfet_01v8", "M5C", -350, 0, nfet_cascode, "out", "d1", "s5", "vss", "cascode: weak inversion, low vdsat")
fet("n", "nfet_01v8", "M5", -350, 160, nfet_mirror, "s5", "g1", "e5", "vss", "mirror: degenerated, long for 1/f")
fet("n", "nfet_01v8", "M4C", -100, 0, nfet_cascode, "g2", "d2", "s4", "vss", "cascode: weak inversion, low vdsat")
fet("n", "nfet_01v8", "M4", -100, 160, nfet_mirror, "s4", "g2", "e4", "vss", "mirror: degenerated, long for 1/f")
fet("n", "nfet_01v8", "M6C", 150, 0, nfet_cascode, "c7", "d2", "s6", "vss", "cascode: weak inversion, low vdsat")
fet("n", "nfet_01v8", "M6", 150, 160, nfet_mirror, "s6", "g2", "e6", "vss", "mirror: degenerated, long for 1/f")

# lvt output mirror with cascodes
fet("p", "pfet_01v8_lvt", "M7", 450, -520, pfet_mirror, "s7", "g7", "e7", "vdd", "lvt mirror: fits at ss_cold")
fet("p", "pfet_01v8_lvt", "M7C", 450, -360, pfet_cascode, "g7", "c7", "s7", "vdd", "cascode: wide, low vsg")
fet("p", "pfet_01v8_lvt", "M8", 700, -520, pfet_mirror, "s8", "g7", "e8", "vdd", "lvt mirror: fits at ss_cold")
fet("p", "pfet_01v8_lvt", "M8C", 700, -360, pfet_cascode, "out", "c7", "s8", "vdd", "cascode: wide, low vsg")

# source degeneration and cascode bias
sheet.resistor("R3C", -620, -120, 0.35, 50, "d1", "g1", "vss", "sets mirror vds near 0.13 V")
sheet.resistor("R3", -580, 280, 0.35, 53, "e3", "vss", "vss", "degeneration: 0.13 V, cuts noise")
sheet.resistor("R5", -330, 280, 0.35, 53, "e5", "vss", "vss", "degeneration: 0.13 V, cuts noise")
sheet.resistor("R4C", -120, -120, 0.35, 50, "d2", "g2", "vss", "sets mirror vds near 0.13 V")
sheet.resistor("R4", -80, 280, 0.35, 53, "e4", "vss", "vss", "degeneration: 0.13 V, cuts noise")
sheet.resistor("R6", 170, 280, 0.35, 53, "e6", "vss", "vss", "degeneration: 0.13 V, cuts noise")
sheet.resistor("R7", 470, -660, 0.35, 85, "vdd", "e7", "vss", "degeneration: 0.2 V, cuts noise")
sheet.resistor("R8", 720, -660, 0.35, 85, "vdd", "e8", "vss", "degeneration: 0.2 V, cuts noise")
sheet.resistor("R7C", 470, -240, 0.35, 63, "g7", "c7", "vss", "sets mirror vsd near 0.23 V")

sheet.text(-750, -600, "tail ~1.30 V (1.37 V at ss_cold)")
sheet.text(-600, -230, "d1, d2 ~0.92 V")
sheet.text(-600, 340, "e3 to e6 ~0.13 V")
sheet.text(450, -180, "g7 ~0.97 V, c7 ~0.82 V")
sheet.text(700, -260, "out ~0.50 V, swing 0.40 to 0.60 V")
sheet.text(-1000, -820, "0.5 uA in, 5 uA tail, 2.5 uA in each output branch", 0.25)

sheet.write(f"{root}/xschem/ota.sch")
symbol(f"{root}/xschem/ota.sym",
       [("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("inp", "in", "left"), ("inn", "in", "left"),
        ("out", "out", "right"), ("ibias", "in", "left")], 100)
