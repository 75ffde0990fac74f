cd /work/main && bash -e -o pipefail -c 'tclsh bench/post/element.tcl'
