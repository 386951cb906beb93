Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the
bench and corner that showed them and come from the schematic unless marked otherwise.
