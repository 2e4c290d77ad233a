#!/usr/bin/env bash
# Rebuilds codrift in a fault copy and writes the CI sample again, mostly from the cache
set -euo pipefail
cd "$(dirname "$0")/../.."
cargo build --release --locked
target/release/codrift run --corner mos_tt --temp 27 --cells sg13g2_lgcp_1,sg13g2_dlhq_1 --name ci --jobs "$(nproc)"
