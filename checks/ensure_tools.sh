#!/usr/bin/env bash
# Installs what `make` and `make test` need and a fresh machine of this kind
# may lack (Debian packages through apt-get), and says so; fails clearly on
# what cannot be installed (the IHP kit under $PDK_ROOT).
set -eu
need_apt=()
for pair in cmake:cmake g++:g++ bc:bc klayout:klayout python3:python3 magic:magic ngspice:ngspice; do
  cmd=${pair%%:*}; pkg=${pair#*:}
  command -v "$cmd" >/dev/null 2>&1 || need_apt+=("$pkg")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "ensure_tools: installing missing Debian packages: ${need_apt[*]}"
  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
# Python packages the benches import (sim/): NumPy for the waveforms,
# Matplotlib for the generated plots.
for mod in numpy matplotlib; do
  python3 -c "import $mod" 2>/dev/null || { echo "ensure_tools: pip install $mod"; python3 -m pip install -q "$mod"; }
done
: "${PDK_ROOT:?ensure_tools: PDK_ROOT is not set (the folder holding ihp-sg13g2)}"
[ -d "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" ] || { echo "ensure_tools: $PDK_ROOT/ihp-sg13g2 has no libs.tech/klayout" >&2; exit 1; }
[ -x "${PYTHON_EXE:-}" ] || { echo "ensure_tools: PYTHON_EXE (the kit's python for run_drc.py/run_lvs.py) is not set or not executable" >&2; exit 1; }
mkdir -p build && touch build/.tools-ok
