import argparse

from drawing import Plan, build

# matched sets: instances, fingers a unit, rows
# each pmos inverter pair has its own well row on its top node (tp, tn), the sources share the vdd row
PLAN = Plan(
    matched_mos=[
        (("XMIP1", "XMIP2"), 1, 1),
        (("XMIP3", "XMIP4"), 1, 1),
        (("XMIN1", "XMIN2"), 1, 1),
        (("XMIN3", "XMIN4"), 1, 1),
        (("XMT1", "XMT2"), 1, 1),
        (("XMB1", "XMB2"), 1, 1),
    ],
    matched_resistors=[
        ("XRT1", "XRT2"),
        ("XRB1", "XRB2"),
    ],
    # the inverter outputs join the well rows to the nmos rows, so those rows meet
    critical=("OUTP", "OUTN", "FBP", "FBN"),
)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="cells/output_stage.sp")
    parser.add_argument("--cell", default="output_stage")
    parser.add_argument("--out", default="build/gds/output_stage.gds")
    arguments = parser.parse_args()
    build(arguments.netlist, arguments.cell, arguments.out, PLAN)


if __name__ == "__main__":
    main()
