#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."
copy=$1
patch=$2
jobs=${JOBS:-$(nproc)}

# ccache gives the copy the clean build's objects of every file that the patch leaves alone
export CCACHE_DIR="${CCACHE_DIR:-$PWD/build/ccache}" CCACHE_BASEDIR="${CCACHE_BASEDIR:-$PWD}" CCACHE_SLOPPINESS=locale

tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C "$copy"
patch -d "$copy" -p1 --quiet < "$patch"
cmake -S "$copy" -B "$copy/build/cmake" -DCMAKE_BUILD_TYPE=Release -DBUILD_TESTING=OFF \
    -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
cmake --build "$copy/build/cmake" -j "$jobs" --target icorra >/dev/null
