${fragment fragments/shaper_ota.sp}
