#!/bin/sh
# Set-up of tools and Python packages
set -eu

# Install missing tools from Debian where this runs as root
missing=""
for pair in magic:magic ngspice:ngspice netgen:netgen-lvs xschem:xschem make:make patch:patch; do
    tool=${pair%%:*}
    package=${pair#*:}
    if ! command -v "$tool" >/dev/null 2>&1; then
        missing="$missing $package"
    fi
done
if [ -n "$missing" ]; then
    if [ "$(id -u)" -ne 0 ] || ! command -v apt-get >/dev/null 2>&1; then
        echo "setup: missing$missing, and apt-get can't install them here" >&2
        exit 1
    fi
    echo "setup: installing$missing"
    apt-get update -q
    apt-get install -y -q $missing
fi

# Check the kit and the sign-off command, which no package manager gives
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech" ]; then
    echo "setup: the ihp-sg13g2 kit is not under PDK_ROOT (${PDK_ROOT:-unset})" >&2
    exit 1
fi
if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: the signoff command is not on PATH" >&2
    exit 1
fi

# Install the package and its Python dependencies
echo "setup: installing Python packages"
python3 -m pip install --quiet --disable-pip-version-check -e ".[test,plot]"
echo "setup: done"
