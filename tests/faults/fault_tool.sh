#!/usr/bin/env bash
# ============================================================================
#  fault_tool.sh  Rebuild the tool of a planted fault
# ============================================================================
# The tool is built in a folder of its own, because a copied CMake cache names the
# source folder that it was made in.
set -euo pipefail
cmake -S . -B build/fault-cmake -G Ninja -DCMAKE_BUILD_TYPE=Release > /dev/null
cmake --build build/fault-cmake --target uftex --parallel 2 > /dev/null
