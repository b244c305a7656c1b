#!/usr/bin/env python3
"""Noise shares of device groups from the noise bench."""
import argparse
import fnmatch
import math
import os
import sys

ELECTRONS_PER_FC = 6241.5


class SharesError(Exception):
    pass


def read_values(path):
    """Read the `name = value` lines that ngspice's print writes."""
    if not os.path.isfile(path):
        raise SharesError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name = name.strip()
            if not equals or not name or " " in name:
                raise SharesError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
            try:
                value = float(text)
            except ValueError:
                raise SharesError(f"{path}:{number}: {name} is not a number: {text.strip()}")
            if math.isnan(value) or math.isinf(value) or value < 0:
                raise SharesError(f"{path}:{number}: {name} is {text.strip()}")
            if name in values:
                raise SharesError(f"{path}:{number}: {name} appears twice")
            values[name] = value
    return values


def device_noise(values):
    """Integrated output noise of each device. ngspice names it onoise_total
    and the device name, joined by '.' or '_', and adds the parts of a device
    (1overf, id, thermal and so on) to the device's own name in the same way."""
    names = {}
    for name, value in values.items():
        if name.startswith("onoise_total") and len(name) > len("onoise_total") + 1 \
                and name[len("onoise_total")] in "._":
            names[name[len("onoise_total") + 1:]] = value
    devices = {}
    for name, value in names.items():
        cuts = [index for index, letter in enumerate(name) if letter in "._"]
        if not any(name[:index] in names for index in cuts):
            devices[name] = value
    return devices


def group_devices(devices, groups):
    """Sum the noise power of each group; a device matches one group at most."""
    power = {label: 0.0 for label, _ in groups}
    members = {label: 0 for label, _ in groups}
    power["rest"], members["rest"] = 0.0, 0
    for name, value in devices.items():
        found = [label for label, patterns in groups
                 if any(fnmatch.fnmatchcase(name.lower(), pattern.lower()) for pattern in patterns)]
        if len(found) > 1:
            raise SharesError(f"{name} matches the groups {', '.join(found)}")
        label = found[0] if found else "rest"
        power[label] += value ** 2
        members[label] += 1
    for label, _ in groups:
        if members[label] == 0:
            raise SharesError(f"group {label} matches no device")
    return power, members


def parse_group(text):
    label, equals, patterns = text.partition("=")
    if not equals or not label or not patterns:
        raise SharesError(f"group {text!r} is not LABEL=PATTERN[,PATTERN]")
    if label == "rest":
        raise SharesError("the group rest is what no pattern matches")
    return label, [pattern for pattern in patterns.split(",") if pattern]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="print of the noise2 plot, with gain_mv appended")
    parser.add_argument("--group", action="append", default=[], metavar="LABEL=PATTERN[,PATTERN]",
                        help="glob patterns on the device names, matched without case")
    parser.add_argument("--tolerance", type=float, default=0.01)
    args = parser.parse_args(argv)
    try:
        groups = [parse_group(text) for text in args.group]
        labels = [label for label, _ in groups]
        if len(set(labels)) != len(labels):
            raise SharesError("a group label is given twice")

        values = read_values(args.file)
        for needed in ("onoise_total", "gain_mv"):
            if needed not in values:
                raise SharesError(f"{args.file}: no {needed}")
        total = values["onoise_total"]
        gain = values["gain_mv"] * 1e-3
        if total <= 0 or gain <= 0:
            raise SharesError(f"{args.file}: onoise_total and gain_mv must be positive")

        # check that the devices add up to the total
        devices = device_noise(values)
        if not devices:
            raise SharesError(f"{args.file}: no device noise")
        summed = sum(value ** 2 for value in devices.values())
        if abs(summed - total ** 2) > args.tolerance * total ** 2:
            raise SharesError(f"devices add up to {math.sqrt(summed):.4g} V rms, "
                              f"the total is {total:.4g} V rms")
        print(f"noise shares: {len(devices)} devices, {total * 1e6:.4g} uV rms, "
              f"gain {gain * 1e3:.4g} mV/fC, ENC {total / gain * ELECTRONS_PER_FC:.4g} e-")

        # one line a group, the rest last
        power, members = group_devices(devices, groups)
        print(f"{'group':<12} {'devices':>8} {'ENC e-':>8} {'share %':>8}")
        for label in labels + ["rest"]:
            enc = math.sqrt(power[label]) / gain * ELECTRONS_PER_FC
            share = power[label] / summed * 100
            print(f"{label:<12} {members[label]:>8d} {enc:>8.1f} {share:>8.1f}")
    except SharesError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
