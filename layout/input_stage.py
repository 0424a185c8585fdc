import argparse

from drawing import Plan, build

# matched sets: instances, fingers a unit, rows
PLAN = Plan(
    matched_mos=[
        (("XM1P", "XM1N"), 5, 2),
        (("XM2P", "XM2N"), 2, 1),
        (("XMTP", "XMTN"), 4, 1),
        (("XMA1P", "XMA2P", "XMA1N", "XMA2N"), 2, 1),
        (("XM3P", "XM3N"), 5, 1),
        (("XMA3P", "XMA4P", "XMA3N", "XMA4N"), 1, 1),
    ],
    matched_resistors=[
        ("XR1P", "XR1N"),
        ("XR3P", "XR3N"),
        ("XRTP", "XRTN"),
        ("XRDP", "XRDN"),
    ],
    # the regulation amplifiers' output and mirror nodes set their poles, so the blocks on them
    # sit at the channel end of the rows nearest each other and their columns come first
    critical=("GATEP", "GATEN", "MIRRORP", "MIRRORN"),
)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="cells/input_stage.sp")
    parser.add_argument("--cell", default="input_stage")
    parser.add_argument("--out", default="build/gds/input_stage.gds")
    arguments = parser.parse_args()
    build(arguments.netlist, arguments.cell, arguments.out, PLAN)


if __name__ == "__main__":
    main()
