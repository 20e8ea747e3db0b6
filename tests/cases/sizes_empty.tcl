array set sizes {}
