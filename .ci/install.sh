#!/usr/bin/env bash
# Installs what the CI run (.ci/run -> make test) uses on a fresh machine of the project's image
# (Debian 13, /work/.library/env/machines/chip.md). Idempotent: a command already on PATH is left
# alone; apt-get runs (update, then install) only when one is missing. One line per tool.
#
# A command with no Debian 13 package (Magic, OpenROAD, OpenSTA, python3.11 from pyenv) or a
# missing process kit stops the run with one line naming what is missing.
#
#   ALDER_CI_DRYRUN=1    print the apt-get commands instead of running them
#   ALDER_CI_BIN=DIR     where shims for renamed Debian binaries go (default build/ci-bin);
#                        .ci/run appends it to PATH, so it never shadows a tool already there
set -euo pipefail
cd "$(dirname "$0")/.."

DRY=${ALDER_CI_DRYRUN:-0}
BIN=${ALDER_CI_BIN:-$PWD/build/ci-bin}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}    # the same default as alder/tools.py and tech/corners.py
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}   # the same default as alder/kitxor.py (ORFS: the hs kit GDS)

# command : Debian 13 package that provides it ("-": none; that tool must come with the image)
TOOLS=(
  "make:make"            # GNU make: the Makefile
  "nproc:coreutils"      # Makefile JOBS
  "git:git"              # tests/test_zz_tracked.py (git ls-files)
  "python3.11:-"         # the venv (pyenv on the image; trixie has no python3.11)
  "magic:-"              # layout, DRC, extraction (trixie has no magic package)
  "setarch:util-linux"   # extraction with a fixed address layout (alder/tools.py magic_pinned)
  "netgen:netgen-lvs"    # LVS (Debian names the binary netgen-lvs: shim below)
  "klayout:klayout"      # DRC (sky130A_mr), block render
  "ngspice:ngspice"      # characterization
  "openroad:-"           # block P&R, views, scan replace, smoke
  "sta:-"                # OpenSTA: Liberty checks
  "yosys:yosys"          # Liberty read check
  "iverilog:iverilog"    # Verilog view and block gate-level simulation
  "vvp:iverilog"
)

say() { printf 'install.sh: %-10s %s\n' "$1" "$2"; }

# 1. what is there, what apt can bring, what nothing here can bring
pkgs=()
cmds=()
missing=()
for entry in "${TOOLS[@]}"; do
  cmd=${entry%%:*}; pkg=${entry#*:}
  if path=$(command -v "$cmd" 2>/dev/null); then
    say "$cmd" "found at $path"
  elif [ "$cmd" = netgen ] && path=$(command -v netgen-lvs 2>/dev/null); then
    say "$cmd" "missing, Debian's netgen-lvs at $path: shim"
    cmds+=("$cmd")      # only the shim is needed
  elif [ "$pkg" = "-" ]; then
    missing+=("$cmd")
  else
    say "$cmd" "missing: Debian package $pkg"
    cmds+=("$cmd")
    case " ${pkgs[*]-} " in *" $pkg "*) ;; *) pkgs+=("$pkg") ;; esac
  fi
done
if command -v python3.11 >/dev/null 2>&1 && ! python3.11 -c 'import venv, ensurepip' >/dev/null 2>&1; then
  missing+=("python3.11 (does not run, or has no venv/ensurepip)")
fi
for f in sky130A/libs.tech/magic/sky130A.magicrc sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
         sky130A/libs.tech/netgen/sky130A_setup.tcl sky130A/libs.tech/combined/sky130.lib.spice \
         sky130A/libs.ref/sky130_fd_sc_hd; do
  [ -e "$PDK_ROOT/$f" ] || { missing+=("PDK_ROOT=$PDK_ROOT (no $f)"); break; }
done
# the kit cells the XOR check reads in place (alder/kitxor.py): hd above, hs from ORFS
[ -f "$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds" ] ||
  missing+=("FLOW_HOME=$FLOW_HOME (no platforms/sky130hs/gds/sky130_fd_sc_hs.gds)")
if [ ${#missing[@]} -gt 0 ]; then
  echo "install.sh: ERROR: missing and not installable from Debian 13: ${missing[*]}" >&2
  exit 1
fi

# 2. apt-get only when something is missing
if [ ${#pkgs[@]} -gt 0 ]; then
  if [ "$DRY" = 1 ]; then
    echo "install.sh: dry run: apt-get update -qq"
    echo "install.sh: dry run: DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends ${pkgs[*]}"
  else
    if [ "$(id -u)" != 0 ]; then
      echo "install.sh: ERROR: must be root to apt-get install ${pkgs[*]}" >&2
      exit 1
    fi
    log=$PWD/build/ci-apt.log
    mkdir -p "$(dirname "$log")"
    echo "install.sh: apt-get install ${pkgs[*]} (log: $log)"
    { apt-get update -qq &&
      DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${pkgs[@]}"; } \
      </dev/null >"$log" 2>&1 || { tail -n 20 "$log" >&2
        echo "install.sh: ERROR: apt-get install ${pkgs[*]} failed (see $log)" >&2; exit 1; }
  fi
fi

# 3. shims for Debian's renamed binaries, then every installed command must resolve
for cmd in ${cmds[@]+"${cmds[@]}"}; do
  if [ "$cmd" = netgen ]; then
    if [ "$DRY" = 1 ]; then
      echo "install.sh: dry run: ln -sf netgen-lvs $BIN/netgen"
    else
      target=$(command -v netgen-lvs) || { echo "install.sh: ERROR: netgen-lvs not found after install" >&2; exit 1; }
      mkdir -p "$BIN"
      ln -sf "$target" "$BIN/netgen"
    fi
  fi
  [ "$DRY" = 1 ] && continue
  path=$(PATH="$PATH:$BIN" command -v "$cmd" 2>/dev/null) || {
    echo "install.sh: ERROR: $cmd still missing after apt-get install" >&2; exit 1; }
  if [ "$cmd" = netgen ]; then say "$cmd" "shim $path -> $(readlink "$path")"
  else say "$cmd" "installed: $path"; fi
done
say PDK_ROOT "$PDK_ROOT (sky130A)"
say FLOW_HOME "$FLOW_HOME (sky130hs GDS, read by alder.kitxor)"
