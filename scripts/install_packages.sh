#!/usr/bin/env bash
# Debian package set-up
set -euo pipefail

list="$(dirname "$0")/packages.txt"
[ -r "$list" ] || { echo "install_packages: cannot read $list" >&2; exit 1; }

# Find the missing packages
missing=()
while read -r package _; do
    case "$package" in ""|\#*) continue ;; esac
    if ! dpkg-query -W -f='${Status}' "$package" 2> /dev/null | grep -q "install ok installed"; then
        missing+=("$package")
    fi
done < "$list"

if [ "${#missing[@]}" -eq 0 ]; then
    echo "install_packages: all Debian packages of $list are installed"
    exit 0
fi

# Install them; without root, print the command and fail
echo "install_packages: installing ${missing[*]}"
if [ "$(id -u)" -ne 0 ]; then
    echo "install_packages: root is needed; run: apt-get install ${missing[*]}" >&2
    exit 1
fi
apt-get update
DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends "${missing[@]}"
