#!/usr/bin/env bash
# The tests: cargo's tests, then the project's sign-off. Fails unless sign-off's last line is
# SIGNOFF PASS, or SIGNOFF OPEN with every open item on signoff/pending, and fails if an accuracy
# row stands on signoff/pending.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PYTHON_EXE="${PYTHON_EXE:-/opt/eda/bin/python3}"
export RUSTUP_HOME="${RUSTUP_HOME:-/root/.rustup}" PATH="/root/.cargo/bin:$PATH"
cargo test --release --locked
echo "== signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no file)"; fi
if [ -f signoff/pending ] && grep -n -E -i '^[^#]*(z_unseen|ef_delay|ef_bandwidth|:spec:(z_|ef_))' signoff/pending; then
  echo "test: an accuracy row stands on signoff/pending; accuracy rows are never pending" >&2
  exit 1
fi
echo "== signoff run signoff/radiohbt.toml"
log=$(mktemp)
set +e
signoff run signoff/radiohbt.toml 2>&1 | tee "$log"
set -e
last=$(grep -v '^[[:space:]]*$' "$log" | tail -n 1)
rm -f "$log"
case "$last" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "test: sign-off verdict: $last" ;;
  *) echo "test: sign-off verdict is not PASS or OPEN: $last" >&2; exit 1 ;;
esac
