# Icarus warning on part selects in the decoder

The first version of the decoder used `case (code[4:3])` and `case (code[1:0])` inside `always_comb`. Icarus 13 compiled it but printed "sorry: constant selects in always_* processes are not fully supported" for both lines, and made the process sensitive to all of code[4:0]. The logic was still right, but the warning would hide real ones in the build log of `make -C logic`.

The fix assigns the two fields to their own signals (coarse and level) outside the process and decodes those. The build is now silent.
