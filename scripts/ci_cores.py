#!/usr/bin/env python3
"""Cores that CI gives to signoff: the CPUs this process may run on, or fewer where a cgroup CPU
quota on its own group or on any group above it allows less. It prints one whole number."""

import math
import os
import sys
from pathlib import Path


def quota_v1(folder):
    """Cores allowed by cpu.cfs_quota_us over cpu.cfs_period_us, or None for no quota."""
    quota, period = folder / "cpu.cfs_quota_us", folder / "cpu.cfs_period_us"
    if not (quota.is_file() and period.is_file()):
        return None
    value, length = int(quota.read_text().split()[0]), int(period.read_text().split()[0])
    if value <= 0 or length <= 0:
        return None
    return value / length


def quota_v2(folder):
    """Cores allowed by cpu.max ('max PERIOD' or 'QUOTA PERIOD'), or None for no quota."""
    limit = folder / "cpu.max"
    if not limit.is_file():
        return None
    fields = limit.read_text().split()
    if len(fields) != 2:
        raise ValueError(f"{limit}: cannot read '{limit.read_text().strip()}'")
    if fields[0] == "max":
        return None
    value, length = int(fields[0]), int(fields[1])
    if value <= 0 or length <= 0:
        raise ValueError(f"{limit}: quota {value} over period {length}")
    return value / length


def ancestors(base, path):
    """The group's folder under base and every folder above it, up to base itself."""
    parts = [part for part in path.strip("/").split("/") if part]
    return [base.joinpath(*parts[:depth]) for depth in range(len(parts), -1, -1)]


def quota_cores(cgroup_file, root):
    """Least quota, in cores, of the groups named in a /proc/PID/cgroup file; None if none is set."""
    found = []
    for line in Path(cgroup_file).read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split(":", 2)
        if len(fields) != 3:
            raise ValueError(f"{cgroup_file}: cannot read '{line}'")
        _, controllers, path = fields
        if controllers == "":
            bases, reader = [root, root / "unified"], quota_v2
        elif "cpu" in controllers.split(","):
            bases, reader = [root / "cpu", root / controllers, root / "cpu,cpuacct"], quota_v1
        else:
            continue
        for base in dict.fromkeys(bases):
            if base.is_dir():
                found += [cores for folder in ancestors(base, path) if (cores := reader(folder)) is not None]
    return min(found) if found else None


def cores(visible, quota):
    """Whole cores to use: the visible CPUs, cut to the quota rounded up, and at least one."""
    if visible < 1:
        raise ValueError(f"{visible} CPUs visible")
    if quota is not None:
        visible = min(visible, math.ceil(quota - 1e-9))
    return max(1, visible)


def main():
    root = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("/sys/fs/cgroup")
    cgroup_file = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("/proc/self/cgroup")
    quota = quota_cores(cgroup_file, root) if cgroup_file.is_file() else None
    print(cores(len(os.sched_getaffinity(0)), quota))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"ci_cores: {error}")
