demo bench whose fragment is missing
${fragment template_fragments/no_such.sp}
