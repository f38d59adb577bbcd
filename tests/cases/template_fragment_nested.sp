demo bench whose fragment holds another
${fragment template_fragments/nested.sp}
