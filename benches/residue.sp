BAOS residue: stage-1 transfer over 33 DC levels

.include levels.sp

.end
