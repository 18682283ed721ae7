#!/usr/bin/env sh
# Debian packages that the Makefile needs, installed only where missing.
set -eu
missing=""
/usr/bin/python3 -c "import venv, ensurepip" 2>/dev/null || missing="$missing python3-venv python3-pip"
command -v make >/dev/null || missing="$missing make"
command -v g++ >/dev/null || missing="$missing g++"
command -v gcc >/dev/null || missing="$missing gcc"
[ -z "$missing" ] && exit 0
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq $missing >/dev/null
