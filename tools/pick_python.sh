#!/bin/sh
# tools/pick_python.sh: the Python that .venv is made on (make venv, .ci/run), and whether a venv is on it.
#
# Hdl21 7.0.0, and so conloop, installs on Python 3.11 and 3.12 only: pip finds no hdl21==7.0.0 for 3.13
# (pyproject.toml: requires-python = ">=3.11,<3.13"). A name on PATH is not enough: a pyenv shim may be
# there and fail (exit 127), and python3 may be 3.13. So each candidate is run and asked, always by ask()
# below, for its major.minor and its real base executable; it counts only if it answers a version in
# [3.11, 3.13).
#
#   tools/pick_python.sh
#       prints the chosen interpreter's real path (not a shim's), rc 0: PYTHON_BOOT if it is set and not
#       empty (refused when it does not run or is outside the range), else the first that counts of
#       python3.12, python3.11 and python3, in that order, each searched along PATH. None: one line on
#       stderr naming the versions needed and PYTHON_BOOT, nothing on stdout, rc 1.
#   tools/pick_python.sh --check DIR BOOT
#       rc 0 when DIR is a venv whose DIR/bin/python runs on BOOT (the same major.minor and base executable)
#       and whose pyvenv.cfg names BOOT's major.minor, else one line on stderr saying what it has instead,
#       rc 1. A half-made venv whose python is 3.13 while pyvenv.cfg says 3.11 answers 3.13 here, a broken
#       one nothing.
#
# Shell builtins only, so the tests can run it on a PATH of stand-in interpreters alone.

NEED="Hdl21 7.0.0 installs on Python >=3.11,<3.13"

# ask PYTHON: prints "X.Y /real/base/executable", or fails when PYTHON does not run or answers otherwise
ask() {
    ans=$("$1" -c 'import os, sys
print("%d.%d" % sys.version_info[:2], os.path.realpath(getattr(sys, "_base_executable", sys.executable)))' \
        2>/dev/null) || return 1
    case "$ans" in
        [0-9]*.[0-9]*\ /*) ;;
        *) return 1 ;;
    esac
    case "${ans%% *}" in
        *[!0-9.]*|*.*.*) return 1 ;;
    esac
    printf '%s\n' "$ans"
}

# in_range "X.Y": the versions Hdl21 7.0.0 installs on
in_range() {
    case "$1" in
        3.11|3.12) return 0 ;;
        *) return 1 ;;
    esac
}

if [ "$1" = "--check" ]; then
    dir=$2 boot=$3
    if [ ! -f "$dir/pyvenv.cfg" ]; then
        echo "$dir: no pyvenv.cfg, not a venv" >&2
        exit 1
    fi
    if ! want=$(ask "$boot"); then
        echo "$dir: the chosen interpreter $boot does not run" >&2
        exit 1
    fi
    if ! have=$(ask "$dir/bin/python"); then
        echo "$dir: its bin/python does not run" >&2
        exit 1
    fi
    if [ "$have" != "$want" ]; then
        echo "$dir: its python is ${have%% *} at ${have#* }, not the chosen ${want%% *} at ${want#* }" >&2
        exit 1
    fi
    # a second `python3.13 -m venv` over a 3.11 venv rewrites pyvenv.cfg but keeps bin/python: both must agree
    cfg=""
    while IFS= read -r line || [ -n "$line" ]; do
        key=${line%%=*}
        case "$key" in
            "version "|version|"version_info "|version_info) v=${line#*=}; v=${v# }; rest=${v#*.}; cfg=${v%%.*}.${rest%%.*} ;;
        esac
    done < "$dir/pyvenv.cfg"
    if [ "$cfg" != "${want%% *}" ]; then
        echo "$dir: its pyvenv.cfg names Python ${cfg:-no version}, not the chosen ${want%% *}" >&2
        exit 1
    fi
    exit 0
fi

if [ -n "${PYTHON_BOOT:-}" ]; then
    if ! ans=$(ask "$PYTHON_BOOT"); then
        echo "PYTHON_BOOT=$PYTHON_BOOT does not run or does not answer its version: $NEED; set PYTHON_BOOT to a python3.11 or python3.12, or unset it" >&2
        exit 1
    fi
    if ! in_range "${ans%% *}"; then
        echo "PYTHON_BOOT=$PYTHON_BOOT is Python ${ans%% *}: $NEED; set PYTHON_BOOT to a python3.11 or python3.12, or unset it" >&2
        exit 1
    fi
    printf '%s\n' "${ans#* }"
    exit 0
fi

seen=""
for name in python3.12 python3.11 python3; do
    # every PATH entry in turn, so that a failing shim does not hide a working one further on
    rest=$PATH:
    while [ -n "$rest" ]; do
        d=${rest%%:*}
        rest=${rest#*:}
        c=${d:-.}/$name
        [ -f "$c" ] && [ -x "$c" ] || continue
        if ans=$(ask "$c"); then
            if in_range "${ans%% *}"; then
                printf '%s\n' "${ans#* }"
                exit 0
            fi
            seen="$seen, $c is ${ans%% *}"
        else
            seen="$seen, $c fails"
        fi
    done
done
seen=${seen#, }
echo "no Python 3.11 or 3.12 on PATH (${seen:-none of python3.12, python3.11, python3 found}): $NEED; install python3.12 or python3.11, or set PYTHON_BOOT=/path/to/python3.11" >&2
exit 1
