#!/bin/sh
# Stops with one line naming the first tool or kit that the build lacks. patch and rsync,
# which the sign-off uses on its copies of the tree, come from Debian where they are missing.
set -u

for tool in make ngspice xschem magic netgen klayout signoff python3; do
  command -v "$tool" >/dev/null 2>&1 || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "error: PDK_ROOT ($PDK_ROOT) holds no ihp-sg13g2" >&2; exit 1; }
python3 -c 'import ensurepip, venv' 2>/dev/null || { echo "error: python3 has no venv module" >&2; exit 1; }

missing=""
for tool in patch rsync; do
  command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
[ -z "$missing" ] && exit 0

if [ "$(id -u)" -ne 0 ] || ! command -v apt-get >/dev/null 2>&1; then
  echo "error:$missing missing, and installing it needs root and apt-get" >&2
  exit 1
fi
echo "installing$missing from Debian"
{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing; } >/dev/null 2>&1 \
  || { echo "error: apt-get could not install$missing" >&2; exit 1; }
