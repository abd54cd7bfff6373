../step.sp