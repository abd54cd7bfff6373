../stb.sp