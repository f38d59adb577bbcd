* a fragment that names another
${fragment load.sp}
