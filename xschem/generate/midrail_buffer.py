import sys
from schematic import Sheet, symbol

root = sys.argv[1]
sheet = Sheet("midrail_buffer.py")

sheet.ports(-500, -500, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("iopin", "ibias")])

sheet.fet("p", "pfet_01v8_lvt", "M0", 0, -400, 2.04, 16, {"D": "ibias", "G": "ibias", "S": "vdd", "B": "vdd"},
          "bias diode: 2 % wide against clm")
sheet.fet("p", "pfet_01v8_lvt", "M5[5:0]", 300, -400, 2, 16, {"D": "tail", "G": "ibias", "S": "vdd", "B": "vdd"},
          "tail: six bias units, long")
sheet.fet("p", "pfet_01v8_lvt", "M7[2:0]", 900, -400, 2, 16, {"D": "out", "G": "ibias", "S": "vdd", "B": "vdd"},
          "second stage load: three units")
sheet.fet("p", "pfet_01v8_lvt", "M1", 200, -150, 8, 4, {"D": "first", "G": "inp", "S": "tail", "B": "tail"},
          "pair: moderate inversion, low gm")
sheet.fet("p", "pfet_01v8_lvt", "M2", 500, -150, 8, 4, {"D": "mirror", "G": "inn", "S": "tail", "B": "tail"},
          "pair: moderate inversion, low gm")
sheet.fet("n", "nfet_01v8", "M3", 500, 150, 4, 4, {"D": "mirror", "G": "mirror", "S": "vss", "B": "vss"},
          "mirror: sized like m6")
sheet.fet("n", "nfet_01v8", "M4", 200, 150, 4, 4, {"D": "first", "G": "mirror", "S": "vss", "B": "vss"},
          "mirror: sized like m6")
sheet.fet("n", "nfet_01v8", "M6", 900, 150, 4, 4, {"D": "out", "G": "first", "S": "vss", "B": "vss"},
          "second stage: same density as m3")
sheet.resistor("R1", 700, -100, 0.35, 130, "first", "zero", "vss",
               "nulling: about 1.5 / gm6")
sheet.capacitor("C1[3:0]", 1100, -100, 29.5, 29.5, "zero", "out",
                "miller: 4 x 1.76 pf")

sheet.text(340, -330, "~1.05 V")
sheet.text(240, 60, "~0.59 V")
sheet.text(940, -220, "~0.50 V")
sheet.text(40, -480, "~vdd - 0.72 V")
sheet.text(1000, -460, "0.2 uA in, 1.2 uA tail, 0.6 uA second stage", 0.25)

sheet.write(f"{root}/xschem/midrail_buffer.sch")
symbol(f"{root}/xschem/midrail_buffer.sym",
       [("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("inp", "in", "left"), ("inn", "in", "left"),
        ("out", "out", "right"), ("ibias", "inout", "left")], 100)
