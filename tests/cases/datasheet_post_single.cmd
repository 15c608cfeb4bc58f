cd /work && bash -e -o pipefail -c 'tclsh scripts/settle.tcl settle_us $SIGNOFF_DIR/settle0.txt 3.23e-07'
