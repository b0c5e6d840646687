#!/usr/bin/env bash
# Debian packages that the benches, tests and make targets use beyond the machine's EDA tools
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq python3-numpy python3-pytest make rsync patch iverilog >/dev/null
