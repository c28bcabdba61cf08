#!/usr/bin/env bash
# Installs what radiohbt-extract uses and checks the tools this machine must already have.
# Debian's package: patch (sign-off plants the fault patches with it).
# Rust from the machine's rustup (RUSTUP_HOME=/root/.rustup); crates from crates.io by Cargo.lock.
# On the machine, not from a registry: ngspice 45, the IHP SG13G2 kit under $PDK_ROOT,
# $PYTHON_EXE with the klayout module, and `signoff`. A missing one fails here, by name.
set -euo pipefail
need_apt=()
for p in patch; do
  command -v "$p" >/dev/null 2>&1 || need_apt+=("$p")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
export RUSTUP_HOME="${RUSTUP_HOME:-/root/.rustup}"
export PATH="/root/.cargo/bin:$PATH"
missing=0
for t in cargo ngspice signoff; do
  if ! command -v "$t" >/dev/null 2>&1; then echo "setup: $t is not on PATH" >&2; missing=1; fi
done
: "${PDK_ROOT:=/opt/pdk}"
: "${PYTHON_EXE:=/opt/eda/bin/python3}"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib" ] || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT=$PDK_ROOT" >&2; missing=1; }
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ] || { echo "setup: the kit's ngspice .spiceinit is missing" >&2; missing=1; }
"$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || { echo "setup: $PYTHON_EXE has no klayout module" >&2; missing=1; }
[ "$missing" = 0 ] || exit 1
cargo build --release --locked
