#!/usr/bin/env bash
# Debian packages the build and tests use; the chip tools come with the machine
set -euo pipefail

packages=(make tcl tcllib rsync)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# tools of the machine image that no registry serves
for tool in ngspice xschem magic netgen klayout signoff tclsh iverilog vvp verilator; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
