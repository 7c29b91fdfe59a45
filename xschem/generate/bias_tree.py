import sys
from schematic import Sheet, symbol

root = sys.argv[1]
sheet = Sheet("bias_tree.py")

sheet.ports(-500, -500, [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "iref"), ("iopin", "ota"), ("iopin", "buffer"), ("iopin", "replica")])

sheet.fet("p", "pfet_01v8", "MP0[4:0]", 0, -400, 4, 16, {"D": "iref", "G": "iref", "S": "vdd", "B": "vdd"},
          "iref diode: five 0.1 ua units")
sheet.fet("p", "pfet_01v8", "MP1", 300, -400, 4, 16, {"D": "reference", "G": "iref", "S": "vdd", "B": "vdd"},
          "turnaround: one unit, 0.1 ua")
sheet.fet("p", "pfet_01v8", "MP2", 600, -400, 4, 16, {"D": "cascode", "G": "iref", "S": "vdd", "B": "vdd"},
          "cascode bias: one unit, 0.1 ua")
sheet.fet("n", "nfet_01v8", "MN0", 600, -100, 0.42, 16, {"D": "cascode", "G": "cascode", "S": "vss", "B": "vss"},
          "narrow long diode lifts cascode gate")

sheet.fet("n", "nfet_01v8_lvt", "MC0[4:0]", 300, -100, 1, 1, {"D": "reference", "G": "cascode", "S": "sink_reference", "B": "vss"},
          "cascode: lvt, weak inversion")
sheet.fet("n", "nfet_01v8", "MB0[4:0]", 300, 200, 2.5, 20, {"D": "sink_reference", "G": "reference", "S": "vss", "B": "vss"},
          "mirror unit: 20 na, area for matching")

outputs = [("1", "ota", 25, 900), ("2", "buffer", 10, 1200), ("3", "replica", 2, 1500)]
for index, net, units, x in outputs:
    sheet.fet("n", "nfet_01v8_lvt", f"MC{index}[{units - 1}:0]", x, -100, 1, 1,
              {"D": net, "G": "cascode", "S": f"sink_{net}", "B": "vss"}, f"cascode: {units} units")
    sheet.fet("n", "nfet_01v8", f"MB{index}[{units - 1}:0]", x, 200, 2.5, 20,
              {"D": f"sink_{net}", "G": "reference", "S": "vss", "B": "vss"}, f"mirror: {units} units of 20 na")

sheet.text(340, 0, "~0.28 V")
sheet.text(640, -190, "~0.72 V")
sheet.text(340, -300, "~0.53 V")
sheet.text(900, -460, "sinks 0.5 uA (ota), 0.2 uA (buffer), 40 nA (replica)", 0.25)

sheet.write(f"{root}/xschem/bias_tree.sch")
symbol(f"{root}/xschem/bias_tree.sym",
       [("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("iref", "inout", "left"), ("ota", "inout", "right"),
        ("buffer", "inout", "right"), ("replica", "inout", "right")], 100)
