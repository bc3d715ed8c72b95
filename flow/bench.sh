#!/usr/bin/env bash
set -eu

cd "$(dirname "$0")/.."

# nothing to rebuild where make flow has already run on the same sources
make --no-print-directory flow >&2
python3 flow/figures.py build/flow
