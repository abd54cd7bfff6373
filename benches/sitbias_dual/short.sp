../short.sp