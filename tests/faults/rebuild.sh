#!/usr/bin/env bash
# Rebuilds codrift in a fault copy and writes the CI sample again, mostly from the cache
set -euo pipefail
cd "$(dirname "$0")/../.."

# count cores without OMP_NUM_THREADS, which signoff sets to 1 for the
# tools it runs and which nproc would report as the core count
jobs=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
cargo build --release --locked
target/release/codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_buf_2 --grid-from doc/samples --name ci --jobs "$jobs"
