# Layout build lost to a shared temporary file

In the first CI run with two circuit faults, the build of gm2_four_units failed while gm3_two_units built its layout at the same time. The kit's PCell library writes its preprocessed via-stack code to via_stack_code_pre.py in the temporary folder when it is imported and deletes it afterwards, so one import deleted the other's file (FileNotFoundError in sg13g2_pycell_lib). An earlier whole run had passed only because the two builds did not overlap.

Fix: make layout runs layout/gyrator.py with TMPDIR in the build's own build/gds/tmp, so each copy of the tree imports the library in a folder of its own.
