#!/bin/sh
# rebuild.sh  Redraws and extracts cells in a patched copy of the project
set -e
python=python3
[ -x .venv/bin/python ] && python=.venv/bin/python
for cell in "$@"; do
    PYTHONPATH=. "$python" -m nipipe.cli build "$cell"
done
