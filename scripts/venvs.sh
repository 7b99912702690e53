#!/bin/sh
# Python 3.12 venvs of the flow

if [ $(($# % 5)) -ne 0 ] || [ $# -eq 0 ]; then
  echo "usage: venvs.sh FOLDER PACKAGE VERSION COMMAND STANDIN ..." >&2
  exit 2
fi
here=$(dirname "$0")
summary=""
looked=""
python=""

# Add one line to the summary
note() {
  summary="$summary$(printf '  %-11s %s' "$1" "$2")
"
}

# Each venv comes as five words: its folder, the package, its version, the command that the package installs
# and the path that the flow takes without it. A venv that cannot be built is reported and install goes on.
while [ $# -ge 5 ]; do
  folder=$1 package=$2 version=$3 command=$4 standin=$5
  shift 5

  # Keep a venv that holds the wanted version
  if [ -x "$folder/bin/$command" ]; then
    found=$("$folder/bin/python" -c "import importlib.metadata as m; print(m.version('$package'))" 2>/dev/null)
    if [ "$found" = "$version" ]; then
      note "$folder" "$package $version was already present"
    else
      note "$folder" "holds $package ${found:-of unknown version}, not $version; remove it and run make install again"
    fi
    continue
  fi

  # Find Python 3.12 once
  if [ -z "$looked" ]; then
    looked=yes
    if python=$(sh "$here/python312.sh" 2>&1); then
      echo "install: Python 3.12 for the venvs is $python"
    else
      reason=$python
      python=""
    fi
  fi
  if [ -z "$python" ]; then
    note "$folder" "not built, $reason; $standin"
    continue
  fi

  # Build the venv
  mkdir -p build/install
  log=build/install/$package.log
  echo "install: building $folder with $package $version (log in $log)"
  if ! "$python" -m venv "$folder" >"$log" 2>&1 || ! "$folder/bin/pip" install "$package==$version" >>"$log" 2>&1; then
    note "$folder" "not built, $(tail -n 1 "$log"); $standin"
  elif [ ! -x "$folder/bin/$command" ]; then
    note "$folder" "not built, $package $version installed no $command; $standin"
  else
    note "$folder" "$package $version was built"
  fi
done

printf 'install: venvs\n%s' "$summary"
