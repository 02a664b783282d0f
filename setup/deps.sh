#!/usr/bin/env bash
set -u

stop() {
    echo "deps: $*" >&2
    exit 1
}

if [ $# -ne 4 ]; then
    stop "usage: setup/deps.sh STAMP KIT PACKAGES TOOLS"
fi
stamp=$1
kit=$2
packages=$3
tools=$4

absent_packages() {
    local name
    for name in $packages; do
        if [ "$(dpkg-query -W -f='${db:Status-Status}' "$name" 2>/dev/null)" != installed ]; then
            printf '%s ' "$name"
        fi
    done
}

# Debian packages
command -v dpkg-query >/dev/null || stop "no dpkg-query, so the Debian packages can't be checked: $packages"
missing=$(absent_packages)
if [ -n "$missing" ]; then
    if [ "$(id -u)" -ne 0 ]; then
        stop "missing Debian packages: ${missing% }; install them as root with apt-get install ${missing% }"
    fi
    echo "deps: installing ${missing% }"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq >/dev/null 2>&1 || stop "apt-get update failed, so these Debian packages are missing: ${missing% }"
    apt-get install -y -qq --no-install-recommends $missing >/dev/null 2>&1
    missing=$(absent_packages)
    [ -z "$missing" ] || stop "apt-get could not install these Debian packages: ${missing% }"
fi

# tools on PATH
missing=
for name in $tools; do
    command -v "$name" >/dev/null || missing="$missing $name"
done
[ -z "$missing" ] || stop "missing tools:$missing"

# kit and flow
[ -n "${PDK_ROOT:-}" ] || stop "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] || stop "FLOW_HOME is not set"
for path in \
    "$PDK_ROOT/$kit/libs.tech/magic/$kit.magicrc" \
    "$PDK_ROOT/$kit/libs.tech/combined/sky130.lib.spice" \
    "$PDK_ROOT/$kit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef" \
    "$PDK_ROOT/$kit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
    "$FLOW_HOME/Makefile" \
    "$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules" \
    "$FLOW_HOME/platforms/sky130hd/sky130hd.lyt"; do
    [ -r "$path" ] || stop "missing kit or flow file: $path"
done

# interpreter for the tau fit and its tests
python=${PYTHON:-/usr/bin/python3}
for module in numpy pytest; do
    "$python" -c "import $module" >/dev/null 2>&1 || stop "the interpreter $python can't import $module"
done

mkdir -p "$(dirname "$stamp")"
touch "$stamp"
