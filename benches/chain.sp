BAOS chain: front-end transfer over 33 DC levels

.include levels.sp

.end
