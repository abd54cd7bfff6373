../ground.sp