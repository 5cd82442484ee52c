# cupll support package
