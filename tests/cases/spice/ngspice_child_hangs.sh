#!/bin/sh
sleep 60 &
wait
