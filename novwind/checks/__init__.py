import argparse


def run_command(check, prog, description, argv=None):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    report = check(arguments.gds)
    print("\n".join(report.lines()))
    return 0 if report.passed else 1
