#!/usr/bin/env bash
# The main job: set up, then extract the shipped configuration (results under build/out/).
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PYTHON_EXE="${PYTHON_EXE:-/opt/eda/bin/python3}"
target/release/radiohbt-extract run configs/npn13g2_nx1_typ.toml
