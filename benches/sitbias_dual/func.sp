../func.sp