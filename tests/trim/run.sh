#!/usr/bin/env bash
# ---------------------------------------------------------------
# run.sh  trim procedure test runner
# ---------------------------------------------------------------
script_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
exec "$script_dir/../run.sh" trim_
