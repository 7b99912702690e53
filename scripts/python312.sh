#!/bin/sh
# Python 3.12 finder

# Print the major.minor version of a Python, or nothing
version_of() {
  "$1" -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null
}

# Take PYTHON312 as given
if [ -n "${PYTHON312:-}" ]; then
  found=$(version_of "$PYTHON312")
  if [ "$found" = 3.12 ]; then
    echo "$PYTHON312"
    exit 0
  fi
  echo "PYTHON312 ($PYTHON312) is ${found:+Python $found, }not a working Python 3.12" >&2
  exit 1
fi

# Try python3.12 on the PATH
# A pyenv shim for python3.12 is on the PATH even where pyenv has not selected 3.12, and it fails when run,
# so every candidate is run before it is taken.
candidate=$(command -v python3.12)
if [ -n "$candidate" ] && [ "$(version_of "$candidate")" = 3.12 ]; then
  echo "$candidate"
  exit 0
fi

# Try the versions of pyenv, newest first
if command -v pyenv >/dev/null; then
  root=$(pyenv root)
  for candidate in $(printf '%s\n' "$root"/versions/3.12*/bin/python | sort -r -V); do
    if [ -x "$candidate" ] && [ "$(version_of "$candidate")" = 3.12 ]; then
      echo "$candidate"
      exit 0
    fi
  done
fi

echo "no Python 3.12 found (set PYTHON312, put python3.12 on the PATH or install 3.12 with pyenv)" >&2
exit 1
